* high_swing.spice    bias stand-in whose replica swings 0.42 VDD
.subckt cml_bias_x1 vbn vdd vss
etarget target vss vdd vss 0.8
rout    target vbn 1k
chold   vbn    vss 10p
erep    rep    vss vdd vss 0.58
eref    ref    vss vdd vss 0.59
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
rtail   vdd    vss 10k
.ends
