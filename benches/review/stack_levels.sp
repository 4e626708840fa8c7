* cml_buf_x1 and three-level and2 levels through a replica loop
*-------------------------------------------------------------------------------
* stack_levels.sp     output levels at the weakest legal drive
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

*=== Supply and bias loop ======================================================
vdd    vdd    0      {vdd}

* replica half-gate of an x1 buffer
xrr    vdd    rep    0      rppd         w=0.5u  l={rl}
xrp    rep    vdd    rt     0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrt    rt     vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2

* ideal loop amplifier, replica load node held at VDD - k*VDD
eref   ref    0      vdd    0            {1-k}
bamp   vbn    0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))

*=== Cells =====================================================================
.subckt buf a an z zn vdd vbn
vtail  tail0  tail   0
xt     tail0  vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2
xa     zn     a      tail   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xan    z      an     tail   0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrzn   vdd    zn     0      rppd         w=0.5u  l={rl}
xrz    vdd    z      0      rppd         w=0.5u  l={rl}
.ends

* lower pair on B, upper pair on A, both pairs of width w
.subckt and2 a an b bn z zn vdd vbn w=16u ng=16
vtail  tail0  tail   0
xt     tail0  vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2
xb     mid    b      tail   0            sg13_lv_nmos w={w}  l=0.13u ng={ng}
xbn    z      bn     tail   0            sg13_lv_nmos w={w}  l=0.13u ng={ng}
xa     zn     a      mid    0            sg13_lv_nmos w={w}  l=0.13u ng={ng}
xan    z      an     mid    0            sg13_lv_nmos w={w}  l=0.13u ng={ng}
xrzn   vdd    zn     0      rppd         w=0.5u  l={rl}
xrz    vdd    z      0      rppd         w=0.5u  l={rl}
.ends

*=== Inputs, A = B = 1 at the weakest legal levels =============================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

xbuf   high   low    zbuf   znbuf  vdd vbn buf
xw16   high   low    high   low    z16  zn16  vdd vbn and2 w=16u ng=16
xw24   high   low    high   low    z24  zn24  vdd vbn and2 w=24u ng=24
xw32   high   low    high   low    z32  zn32  vdd vbn and2 w=32u ng=32
xw48   high   low    high   low    z48  zn48  vdd vbn and2 w=48u ng=48

*=== Levels below VDD in mV ====================================================
.control
set num_threads=1
op

let vbn_mv     = v(vbn)*1000
echo "vbn_mv = $&vbn_mv"

let tail_ua    = -i(v.xbuf.vtail)*1e6
let voh_mv     = (v(vdd)-v(zbuf))*1000
let vol_mv     = (v(vdd)-v(znbuf))*1000
echo "buf_tail_ua = $&tail_ua"
echo "buf_voh_mv = $&voh_mv"
echo "buf_vol_mv = $&vol_mv"

let tail_ua    = -i(v.xw16.vtail)*1e6
let voh_mv     = (v(vdd)-v(z16))*1000
let vol_mv     = (v(vdd)-v(zn16))*1000
echo "and2_w16_tail_ua = $&tail_ua"
echo "and2_w16_voh_mv = $&voh_mv"
echo "and2_w16_vol_mv = $&vol_mv"

let tail_ua    = -i(v.xw24.vtail)*1e6
let voh_mv     = (v(vdd)-v(z24))*1000
let vol_mv     = (v(vdd)-v(zn24))*1000
echo "and2_w24_tail_ua = $&tail_ua"
echo "and2_w24_voh_mv = $&voh_mv"
echo "and2_w24_vol_mv = $&vol_mv"

let tail_ua    = -i(v.xw32.vtail)*1e6
let voh_mv     = (v(vdd)-v(z32))*1000
let vol_mv     = (v(vdd)-v(zn32))*1000
echo "and2_w32_tail_ua = $&tail_ua"
echo "and2_w32_voh_mv = $&voh_mv"
echo "and2_w32_vol_mv = $&vol_mv"

let tail_ua    = -i(v.xw48.vtail)*1e6
let voh_mv     = (v(vdd)-v(z48))*1000
let vol_mv     = (v(vdd)-v(zn48))*1000
echo "and2_w48_tail_ua = $&tail_ua"
echo "and2_w48_voh_mv = $&voh_mv"
echo "and2_w48_vol_mv = $&vol_mv"
.endc

.end
