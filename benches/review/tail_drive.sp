* cml_buf_x1 tail current against input common level
*-------------------------------------------------------------------------------
* tail_drive.sp       tail current against common level, two tail widths
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25

.param k=0.28 vih=0.04 vil=0.25 rl=5.63u

*=== Iteration limits ==========================================================
* ngspice's own defaults, stated because the scripts run without a time limit
.options itl1=100 itl2=50 gminsteps=1 srcsteps=1

*=== Supply and bias loops =====================================================
vdd    vdd    0      {vdd}

* replica half-gates, each with the tail of the buffers it biases
xrr14  vdd    rep14  0      rppd         w=0.5u  l={rl}
xrp14  rep14  vdd    rt14   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrt14  rt14   vbn14  0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2

xrr42  vdd    rep42  0      rppd         w=0.5u  l={rl}
xrp42  rep42  vdd    rt42   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrt42  rt42   vbn42  0      0            sg13_lv_nmos w=4.2u l=0.5u  ng=6

* ideal loop amplifiers, replica load nodes held at VDD - k*VDD
eref   ref    0      vdd    0            {1-k}
bamp14 vbn14  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep14)-v(ref))))
bamp42 vbn42  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep42)-v(ref))))

*=== Buffer ====================================================================
.subckt buf a an z zn vdd vbn wt=1.4u ngt=2
vtail  tail0  tail   0
xt     tail0  vbn    0      0            sg13_lv_nmos w={wt} l=0.5u  ng={ngt}
xa     zn     a      tail   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xan    z      an     tail   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrzn   vdd    zn     0      rppd         w=0.5u  l={rl}
xrz    vdd    z      0      rppd         w=0.5u  l={rl}
.ends

*=== Input levels ==============================================================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

*=== Buffers, A = 1 and both inputs at one level ===============================
xd14   high   low    zd14   znd14  vdd vbn14 buf wt=1.4u ngt=2
xh14   high   high   zh14   znh14  vdd vbn14 buf wt=1.4u ngt=2
xl14   low    low    zl14   znl14  vdd vbn14 buf wt=1.4u ngt=2

xd42   high   low    zd42   znd42  vdd vbn42 buf wt=4.2u ngt=6
xh42   high   high   zh42   znh42  vdd vbn42 buf wt=4.2u ngt=6
xl42   low    low    zl42   znl42  vdd vbn42 buf wt=4.2u ngt=6

*=== Bias, levels and tail currents ============================================
.control
set num_threads=1
op

let vbn_mv      = v(vbn14)*1000
let headroom_mv = (v(vdd)-v(vbn14))*1000
let voh_mv      = (v(vdd)-v(zd14))*1000
let vol_mv      = (v(vdd)-v(znd14))*1000
let tail_ua     = -i(v.xd14.vtail)*1e6
let high_ua     = -i(v.xh14.vtail)*1e6
let low_ua      = -i(v.xl14.vtail)*1e6
let drop_pct    = (high_ua-low_ua)/high_ua*100
echo "tail14_vbn_mv = $&vbn_mv"
echo "tail14_headroom_mv = $&headroom_mv"
echo "tail14_voh_mv = $&voh_mv"
echo "tail14_vol_mv = $&vol_mv"
echo "tail14_tail_ua = $&tail_ua"
echo "tail14_high_ua = $&high_ua"
echo "tail14_low_ua = $&low_ua"
echo "tail14_drop_pct = $&drop_pct"

let vbn_mv      = v(vbn42)*1000
let headroom_mv = (v(vdd)-v(vbn42))*1000
let voh_mv      = (v(vdd)-v(zd42))*1000
let vol_mv      = (v(vdd)-v(znd42))*1000
let tail_ua     = -i(v.xd42.vtail)*1e6
let high_ua     = -i(v.xh42.vtail)*1e6
let low_ua      = -i(v.xl42.vtail)*1e6
let drop_pct    = (high_ua-low_ua)/high_ua*100
echo "tail42_vbn_mv = $&vbn_mv"
echo "tail42_headroom_mv = $&headroom_mv"
echo "tail42_voh_mv = $&voh_mv"
echo "tail42_vol_mv = $&vol_mv"
echo "tail42_tail_ua = $&tail_ua"
echo "tail42_high_ua = $&high_ua"
echo "tail42_low_ua = $&low_ua"
echo "tail42_drop_pct = $&drop_pct"
.endc

.end
