* levels_z_first.spice  buffer stand-in, Z the better net
.subckt cml_bias_x1 vbn vdd vss
rbias   vdd    vbn 1k
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
ez      z      vss vol='v(vdd)-0.01-1.2*(v(vdd)-v(a))'
ezn     zn     vss vol='v(vdd)-0.02-1.1*(v(vdd)-v(an))'
.ends
