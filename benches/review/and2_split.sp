* three-level and2 with split pair widths through a replica loop
*-------------------------------------------------------------------------------
* and2_split.sp       and2 levels against upper and lower pair width
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25

.param k=0.28 vih=0.04 vil=0.25 rl=5.63u wire=5f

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

* lower pair on B, upper pair on A, 0.70 um fingers
.subckt and2 a an b bn z zn vdd vbn wa=16.8u nga=24 wb=16.8u ngb=24
vtail  tail0  tail   0
xt     tail0  vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2
xb     mid    b      tail   0            sg13_lv_nmos w={wb} l=0.13u ng={ngb}
xbn    z      bn     tail   0            sg13_lv_nmos w={wb} l=0.13u ng={ngb}
xa     zn     a      mid    0            sg13_lv_nmos w={wa} l=0.13u ng={nga}
xan    z      an     mid    0            sg13_lv_nmos w={wa} l=0.13u ng={nga}
xrzn   vdd    zn     0      rppd         w=0.5u  l={rl}
xrz    vdd    z      0      rppd         w=0.5u  l={rl}
.ends

*=== Inputs, A = B = 1 at the weakest legal levels =============================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

*=== Gates under test, upper / lower width =====================================
xa16b16 high low high low z1 zn1 vdd vbn and2 wa=16.8u nga=24 wb=16.8u ngb=24
xa16b48 high low high low z2 zn2 vdd vbn and2 wa=16.8u nga=24 wb=48.3u ngb=69
xa32b16 high low high low z3 zn3 vdd vbn and2 wa=32.2u nga=46 wb=16.8u ngb=24

*=== Loads, a buffer input and wiring on each output ===========================
xload1 z1     zn1    y1     yn1    vdd vbn buf
xload2 z2     zn2    y2     yn2    vdd vbn buf
xload3 z3     zn3    y3     yn3    vdd vbn buf

cz1    z1     0      {wire}
czn1   zn1    0      {wire}
cz2    z2     0      {wire}
czn2   zn2    0      {wire}
cz3    z3     0      {wire}
czn3   zn3    0      {wire}

*=== Levels below VDD in mV ====================================================
.control
set num_threads=1
op

let vbn_mv     = v(vbn)*1000
echo "vbn_mv = $&vbn_mv"

let tail_ua    = -i(v.xa16b16.vtail)*1e6
let voh_mv     = (v(vdd)-v(z1))*1000
let vol_mv     = (v(vdd)-v(zn1))*1000
let swing_mv   = (v(z1)-v(zn1))*1000
echo "a16_b16_tail_ua = $&tail_ua"
echo "a16_b16_voh_mv = $&voh_mv"
echo "a16_b16_vol_mv = $&vol_mv"
echo "a16_b16_swing_mv = $&swing_mv"

let tail_ua    = -i(v.xa16b48.vtail)*1e6
let voh_mv     = (v(vdd)-v(z2))*1000
let vol_mv     = (v(vdd)-v(zn2))*1000
let swing_mv   = (v(z2)-v(zn2))*1000
echo "a16_b48_tail_ua = $&tail_ua"
echo "a16_b48_voh_mv = $&voh_mv"
echo "a16_b48_vol_mv = $&vol_mv"
echo "a16_b48_swing_mv = $&swing_mv"

let tail_ua    = -i(v.xa32b16.vtail)*1e6
let voh_mv     = (v(vdd)-v(z3))*1000
let vol_mv     = (v(vdd)-v(zn3))*1000
let swing_mv   = (v(z3)-v(zn3))*1000
echo "a32_b16_tail_ua = $&tail_ua"
echo "a32_b16_voh_mv = $&voh_mv"
echo "a32_b16_vol_mv = $&vol_mv"
echo "a32_b16_swing_mv = $&swing_mv"
.endc

.end
