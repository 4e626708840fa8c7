* stacked mux2 levels, delay and PRBS7 opening at one corner
*-------------------------------------------------------------------------------
* stack_mux.sp        mux2 sizing case through a replica loop
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param topology=1 k=1 tail=2 lower=24 upper=46 load=1 follower=4 source=1 wire=2f
.param measure=1 stop=52n
.param vih=0.04 vil=0.25 edge=30p link=5f
.include cml_buf_x1_extracted.spice

*=== Cell ======================================================================
* Z = S ? D1 : D0. Topology 1 stacks a tail, a lower pair on S and the two data
* pairs. Topology 2 drives the lower pair from NMOS source followers on S and
* S_N, each with its own current source on VBN.
.param ain=0.133p pin=1.08u aend=0.238p pend=2.08u

.subckt mux2 d0 d0n d1 d1n s sn z zn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}  l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
.if (topology == 1)
xs     s1     s      tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xsn    s0     sn     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.else
xfs    vdd    s      ss     0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xfsn   vdd    sn     ssn    0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xcs    ss     vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xcsn   ssn    vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xs     s1     ss     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xsn    s0     ssn    tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.endif
xd1    zn     d1     s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xd1n   z      d1n    s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xd0    zn     d0     s0     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xd0n   z      d0n    s0     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xrzn   vdd    zn     0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
xrz    vdd    z      0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
cz     z      0      {wire}
czn    zn     0      {wire}
.ends

*=== Supply and bias loop ======================================================
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}

* replica half-gate of k x1 units, fed apart from the cells
xrr    vddr   rep    0      rppd         w={k*0.5u} l=5.63u postsim=1
xrp    rep    vddr   rt     0            sg13_lv_nmos w={k*5.6u} l=0.13u ng={k*8}
xrt    rt     vbn    0      0            sg13_lv_nmos w={k*1.4u} l=0.5u  ng={k*2}

* ideal loop amplifier with its pole on VBN
eref   ref    0      vddr   0            {1-0.28}
bamp   drive  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))
ramp   drive  vbn    1meg
cbn    vbn    0      1n

*=== PRBS7 through the mux =====================================================
* select and data sources at half the bit rate, written for each rate
.include mux_sources.inc

xm     d0     d0n    d1     d1n    s      sn     zm     znm    vdd    vbn    mux2
xbuf   zm     znm    ym     ynm    vbn    vdd    0      cml_buf_x1
czm    zm     0      {link}
cznm   znm    0      {link}

.if (measure == 1)
*=== Static levels, one cell per input vector ==================================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

* vector n holds D0 = bit 0, D1 = bit 1 and S = bit 2 of n
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
vdd4   vdd4   0      {vdd}
vdd5   vdd5   0      {vdd}
vdd6   vdd6   0      {vdd}
vdd7   vdd7   0      {vdd}
x0     low    high   low    high   low    high   z0     zn0    vdd0   vbn    mux2
x1     high   low    low    high   low    high   z1     zn1    vdd1   vbn    mux2
x2     low    high   high   low    low    high   z2     zn2    vdd2   vbn    mux2
x3     high   low    high   low    low    high   z3     zn3    vdd3   vbn    mux2
x4     low    high   low    high   high   low    z4     zn4    vdd4   vbn    mux2
x5     high   low    low    high   high   low    z5     zn5    vdd5   vbn    mux2
x6     low    high   high   low    high   low    z6     zn6    vdd6   vbn    mux2
x7     high   low    high   low    high   low    z7     zn7    vdd7   vbn    mux2

*=== Delay into a like load ====================================================
* D0 toggles with S low and D1 low, S toggles with D0 low and D1 high; each
* drives a mux D0 input
vtd    td     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtdn   tdn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vts    ts     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtsn   tsn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xtd    td     tdn    low    high   low    high   zd     znd    vdd    vbn    mux2
xts    low    high   high   low    ts     tsn    zs     zns    vdd    vbn    mux2
xld    zd     znd    low    high   low    high   yd     ynd    vdd    vbn    mux2
xls    zs     zns    low    high   low    high   ys     yns    vdd    vbn    mux2

czd    zd     0      {link}
cznd   znd    0      {link}
czs    zs     0      {link}
czns   zns    0      {link}
.endif

*=== Figures ===================================================================
.option method=gear
.csparam measure={measure}
.csparam stop={stop}
.csparam edge={edge}
.csparam vih={vih}
.csparam vil={vil}

.control
set num_threads=1

if measure > 0
  op
  let n = 0
  while n le 7
    let level_z  = v(z{$&n})
    let level_zn = v(zn{$&n})
    let supply   = -i(vdd{$&n})
    echo "vector{$&n}_z = $&level_z"
    echo "vector{$&n}_zn = $&level_zn"
    echo "vector{$&n}_supply = $&supply"
    let n = n + 1
  end
end

set stop = "$&stop"
tran 5p $stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(zm) v(znm)

if measure > 0
  let dzd = v(zd) - v(znd)
  let dzs = v(zs) - v(zns)
  meas tran d_rise when dzd=0 rise=1 from=0.5n
  meas tran d_fall when dzd=0 fall=1 from=2.5n
  meas tran s_rise when dzs=0 rise=1 from=0.5n
  meas tran s_fall when dzs=0 fall=1 from=2.5n
  meas tran d_charge_rise integ i(vtd) from=0.5n to=2.5n
  meas tran d_charge_fall integ i(vtd) from=2.5n to=4.5n
  meas tran s_charge_rise integ i(vts) from=0.5n to=2.5n
  meas tran s_charge_fall integ i(vts) from=2.5n to=4.5n
  let d_delay = max(d_rise - 0.5n - edge/2, d_fall - 2.5n - edge/2)
  let s_delay = max(s_rise - 0.5n - edge/2, s_fall - 2.5n - edge/2)
  let d_cap = max(abs(d_charge_rise), abs(d_charge_fall)) / (vil - vih)
  let s_cap = max(abs(s_charge_rise), abs(s_charge_fall)) / (vil - vih)
  echo "d_delay = $&d_delay"
  echo "s_delay = $&s_delay"
  echo "d_cap = $&d_cap"
  echo "s_cap = $&s_cap"
end
.endc

.end
