* five extracted cml_buf_x1 in a chain through a replica loop
*-------------------------------------------------------------------------------
* buf_chain.sp        tail headroom, chain levels and toggle swing
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25

.param k=0.28 vih=0.04 vil=0.25 freq=1.5g edge=30p wire=5f
.include cml_buf_x1_extracted.spice

*=== Iteration limits ==========================================================
* ngspice's own defaults, stated because the scripts run without a time limit
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

*=== Supply and bias loop ======================================================
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}

* replica half-gate of an x1 buffer, fed apart from the chain
xrr    vddr   rep    0      rppd         w=0.5u  l=5.63u
xrp    rep    vddr   rt     0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrt    rt     vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2

* ideal loop amplifier with its pole on VBN
eref   ref    0      vddr   0            {1-k}
bamp   drive  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))
ramp   drive  vbn    1meg
cbn    vbn    0      1n

*=== Chain =====================================================================
* a square wave between the weakest legal levels
va     a0     0      pulse({vdd-vil} {vdd-vih} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
van    an0    0      pulse({vdd-vih} {vdd-vil} 0 {edge} {edge} {0.5/freq-edge} {1/freq})

x1     a0 an0 a1 an1 vbn vdd 0 cml_buf_x1
x2     a1 an1 a2 an2 vbn vdd 0 cml_buf_x1
x3     a2 an2 a3 an3 vbn vdd 0 cml_buf_x1
x4     a3 an3 a4 an4 vbn vdd 0 cml_buf_x1
x5     a4 an4 a5 an5 vbn vdd 0 cml_buf_x1
x6     a5 an5 a6 an6 vbn vdd 0 cml_buf_x1

c1     a1  0 {wire}
c1n    an1 0 {wire}
c2     a2  0 {wire}
c2n    an2 0 {wire}
c3     a3  0 {wire}
c3n    an3 0 {wire}
c4     a4  0 {wire}
c4n    an4 0 {wire}
c5     a5  0 {wire}
c5n    an5 0 {wire}
c6     a6  0 {wire}
c6n    an6 0 {wire}

*=== Figures ===================================================================
.csparam vdd={vdd}
.csparam freq={freq}

.control
set num_threads=1

* operating point with the first input at A = 0
op
let vbn_mv = v(vbn) * 1000
let tail_vds_mv = v(x1.tail) * 1000
let stage1_voh_mv = (vdd - v(an1)) * 1000
let stage1_vol_mv = (vdd - v(a1)) * 1000
let stage1_swing_mv = (v(an1) - v(a1)) * 1000
let stage5_swing_mv = (v(an5) - v(a5)) * 1000
echo "vbn_mv = $&vbn_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "stage1_voh_mv = $&stage1_voh_mv"
echo "stage1_vol_mv = $&stage1_vol_mv"
echo "stage1_swing_mv = $&stage1_swing_mv"
echo "stage5_swing_mv = $&stage5_swing_mv"

* toggling, swing of Z over the last two of twelve periods
let stop = 12 / freq
let from = 10 / freq
set stop = "$&stop"
set from = "$&from"
tran 1p $stop
meas tran z1_high max v(a1) from=$from to=$stop
meas tran z1_low min v(a1) from=$from to=$stop
meas tran z5_high max v(a5) from=$from to=$stop
meas tran z5_low min v(a5) from=$from to=$stop
let toggle_stage1_mv = (z1_high - z1_low) * 1000
let toggle_stage5_mv = (z5_high - z5_low) * 1000
echo "toggle_stage1_mv = $&toggle_stage1_mv"
echo "toggle_stage5_mv = $&toggle_stage5_mv"
.endc

.end
