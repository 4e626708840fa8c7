* no_replica.spice    bias stand-in without the replica node
.subckt cml_bias_x1 vbn vdd vss
etarget target vss vdd vss 0.8
rout    target vbn 1k
chold   vbn    vss 10p
eref    ref    vss vdd vss 0.59
.ends

.subckt cml_buf_x1 a an z zn vbn vdd vss
rtail   vdd    vss 10k
.ends

.subckt cml_and2_x1 a an b bn z zn vbn vdd vss
rtail   vdd    vss 10k
.ends
