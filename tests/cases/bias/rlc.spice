* rlc.spice           bias stand-in: second order, zeta 0.5 at 1 Grad/s
.subckt cml_bias_x1 vbn vdd vss
etarget target vss vdd vss 0.8
lout    target mid 100n
rout    mid    vbn 100
chold   vbn    vss 10p
erep    rep    vss vdd vss 0.60
eref    ref    vss vdd vss 0.59
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
rtail   vdd    vss 10k
.ends
