* cml_buf_x1 sizing candidate, pre-layout chain at one corner
*-------------------------------------------------------------------------------
* buffer.sp           levels, speed and load of one buffer size
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Candidate =================================================================
* Sizes are counted in 0.70 um fingers, the drawn finger of cml_buf_x1.
.param units=1 pair_ng=8 tail_ng=2 tail_l=0.5 slices=22 freq=0.5g

.param finger=0.7u setpoint=0.28 vih=0.04 vil=0.25 edge=30p wire=5f
.param load_w={0.5u*units}
.param wire_z={2.04f*slices/22}

* junction areas per finger as extracted, 0.238p and 2.08u at a strip end
.param ad_in=0.133p pd_in=1.08u ad_end=0.238p pd_end=2.08u

.option method=gear

*=== Buffer ====================================================================
.subckt buffer a an z zn vbn vdd vss
xt     tail   vbn    vss    vss    sg13_lv_nmos w={tail_ng*finger} l={tail_l*1u} ng={tail_ng}
+      ad={tail_ng*ad_in} pd={tail_ng*pd_in}
+      as={2*ad_end+(tail_ng-2)*ad_in} ps={2*pd_end+(tail_ng-2)*pd_in}
xa     zn     a      tail   vss    sg13_lv_nmos w={pair_ng*finger} l=0.13u ng={pair_ng}
+      ad={pair_ng*ad_in} pd={pair_ng*pd_in} as={pair_ng*ad_in} ps={pair_ng*pd_in}
xan    z      an     tail   vss    sg13_lv_nmos w={pair_ng*finger} l=0.13u ng={pair_ng}
+      ad={pair_ng*ad_in} pd={pair_ng*pd_in} as={pair_ng*ad_in} ps={pair_ng*pd_in}

* postsim=1 leaves the body's wiring share to wire_z, as in the extraction
xrzn   vdd    zn     vss    rppd   w={load_w} l=5.63u postsim=1
xrz    vdd    z      vss    rppd   w={load_w} l=5.63u postsim=1
czn    zn     vss    {wire_z}
cz     z      vss    {wire_z}
.ends

*=== Supply and bias loop ======================================================
vdd    vdd    0      {vdd}
vdd1   vdd1   0      {vdd}
vddr   vddr   0      {vdd}

* replica half-gate scaled with the unit, fed apart from the chain
xrr    vddr   rep    0      rppd         w={load_w} l=5.63u
xrp    rep    vddr   rt     0            sg13_lv_nmos w={pair_ng*finger} l=0.13u ng={pair_ng}
xrt    rt     vbn    0      0            sg13_lv_nmos w={tail_ng*finger} l={tail_l*1u} ng={tail_ng}

* ideal loop amplifier with its pole on VBN
eref   ref    0      vddr   0            {1-setpoint}
bamp   drive  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))
ramp   drive  vbn    1meg
cbn    vbn    0      1n

*=== Chain =====================================================================
* square wave at the weakest legal levels, first edge a quarter period late
va     a0     0      pulse({vdd-vil} {vdd-vih} {0.25/freq} {edge} {edge} {0.5/freq-edge} {1/freq})
van    an0    0      pulse({vdd-vih} {vdd-vil} {0.25/freq} {edge} {edge} {0.5/freq-edge} {1/freq})

* stage 1 has its own supply for its current
x1     a0 an0 a1 an1 vbn vdd1 0 buffer
x2     a1 an1 a2 an2 vbn vdd  0 buffer
x3     a2 an2 a3 an3 vbn vdd  0 buffer
x4     a3 an3 a4 an4 vbn vdd  0 buffer
x5     a4 an4 a5 an5 vbn vdd  0 buffer
x6     a5 an5 a6 an6 vbn vdd  0 buffer

c1     a1     0      {wire}
c1n    an1    0      {wire}
c2     a2     0      {wire}
c2n    an2    0      {wire}
c3     a3     0      {wire}
c3n    an3    0      {wire}
c4     a4     0      {wire}
c4n    an4    0      {wire}
c5     a5     0      {wire}
c5n    an5    0      {wire}
c6     a6     0      {wire}
c6n    an6    0      {wire}

*=== Figures ===================================================================
.csparam vdd={vdd}
.csparam freq={freq}

.control
set num_threads=1

* stage 1 at rest, A low at the weakest levels
op
let vbn_mv = v(vbn) * 1000
let tail_vds_mv = v(x1.tail) * 1000
let tail_vdsat_mv = @n.x1.xt.nsg13_lv_nmos[vdss] * 1000
let vdd_voh_mv = (vdd - v(an1)) * 1000
let vdd_vol_mv = (vdd - v(a1)) * 1000
let swing_mv = (v(an1) - v(a1)) * 1000
let stage5_swing_mv = (v(an5) - v(a5)) * 1000
let supply_ua = -i(vdd1) * 1e6
echo "vbn_mv = $&vbn_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "vdd_voh_mv = $&vdd_voh_mv"
echo "vdd_vol_mv = $&vdd_vol_mv"
echo "swing_mv = $&swing_mv"
echo "stage5_swing_mv = $&stage5_swing_mv"
echo "supply_ua = $&supply_ua"

* ten periods and a quarter, as the characteriser toggles
let stop = 10.25 / freq
set stop = "$&stop"
tran 5p $stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(a1) v(an1) v(a2) v(an2) v(a3) v(an3) v(a5) v(an5) i(va) i(van)
.endc

.end
