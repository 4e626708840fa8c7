* levels_z_first.spice  bias, buffer and and2 stand-ins for the levels bench
.subckt cml_bias_x1 vbn vdd vss
etarget target vss vdd vss 0.8
rout    target vbn 1k
chold   vbn    vss 10p
erep    rep    vss vdd vss 0.60
eref    ref    vss vdd vss 0.59
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
ez      z      vss vol='v(vdd)-0.01-1.2*(v(vdd)-v(a))'
ezn     zn     vss vol='v(vdd)-0.02-1.1*(v(vdd)-v(an))'
rtail   vdd    vss 10k
.ends

* Z follows A & B: its drop is that of the lower input, scaled, and leans on
* whichever input is lower, so that the three low states differ. Z_N follows
* !(A & B) the same way on the higher of A_N and B_N.
.subckt cml_and2_x1 a an b bn z zn vbn vdd vss
ez      z      vss vol='v(vdd)-0.01-1.2*max(v(vdd)-v(a),v(vdd)-v(b))-(+0.04)*(v(b)-v(a))'
ezn     zn     vss vol='v(vdd)-0.02-1.1*min(v(vdd)-v(an),v(vdd)-v(bn))-(+0.03)*(v(bn)-v(an))'
rtail   vdd    vss 10k
.ends
