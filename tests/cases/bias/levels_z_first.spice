* levels_z_first.spice  bias and buffer stand-ins for the levels bench
.subckt cml_bias_x1 vbn vdd vss
etarget target vss vdd vss 0.8
rout    target vbn 1k
chold   vbn    vss 10p
erep    rep    vss vdd vss 0.72
eref    ref    vss vdd vss 0.71
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
ez      z      vss vol='v(vdd)-0.01-1.2*(v(vdd)-v(a))'
ezn     zn     vss vol='v(vdd)-0.02-1.1*(v(vdd)-v(an))'
rtail   vdd    vss 10k
.ends
