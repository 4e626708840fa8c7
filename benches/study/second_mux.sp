* stacked mux2 at 0.40 VDD
*-------------------------------------------------------------------------------
* second_mux.sp       mux2 levels, headroom and PRBS7 opening
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param tail=4 select=16 data=8 load=1
.param measure=1 stop=52n
.param vih=0.04 vil=0.35 edge=30p wire=2f link=5f
.include second_unit.inc

*=== Cell ======================================================================
* Z = S ? D1 : D0, with the select pair on the lower level
.subckt mux2 d0 d0n d1 d1n s sn z zn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}   l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
xs     s1     s      tail   0            sg13_lv_nmos w={select*0.7u} l=0.13u ng={select}
+                                        as={select*ain} ps={select*pin} ad={select*ain} pd={select*pin}
xsn    s0     sn     tail   0            sg13_lv_nmos w={select*0.7u} l=0.13u ng={select}
+                                        as={select*ain} ps={select*pin} ad={select*ain} pd={select*pin}
xd1    zn     d1     s1     0            sg13_lv_nmos w={data*0.7u}   l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xd1n   z      d1n    s1     0            sg13_lv_nmos w={data*0.7u}   l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xd0    zn     d0     s0     0            sg13_lv_nmos w={data*0.7u}   l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xd0n   z      d0n    s0     0            sg13_lv_nmos w={data*0.7u}   l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xrzn   vdd    zn     0      rppd         w=0.5u l={load*rload} postsim=1
xrz    vdd    z      0      rppd         w=0.5u l={load*rload} postsim=1
cz     z      0      {wire}
czn    zn     0      {wire}
.ends

*=== PRBS7 through the mux =====================================================
* select and data sources at half the bit rate, written for each rate
vdd    vdd    0      {vdd}
.include mux_sources.inc

xm     d0     d0n    d1     d1n    s      sn     zm     znm    vdd    vbn    mux2
xload  zm     znm    ym     ynm    vdd    vbn    buffer
czm    zm     0      {link}
cznm   znm    0      {link}

.if (measure == 1)
*=== Static levels, one cell per input vector ==================================
* weakest legal drive (high, low) and the replica's own levels (top, bottom)
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}
vtop   top    0      {vdd}
vbottom bottom 0     {setpoint*vdd}

* vector n holds D0 = bit 0, D1 = bit 1 and S = bit 2 of n, and vectors 8 to
* 15 repeat them at full drive
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
vdd4   vdd4   0      {vdd}
vdd5   vdd5   0      {vdd}
vdd6   vdd6   0      {vdd}
vdd7   vdd7   0      {vdd}
vdd8   vdd8   0      {vdd}
vdd9   vdd9   0      {vdd}
vdd10  vdd10  0      {vdd}
vdd11  vdd11  0      {vdd}
vdd12  vdd12  0      {vdd}
vdd13  vdd13  0      {vdd}
vdd14  vdd14  0      {vdd}
vdd15  vdd15  0      {vdd}
x0     low    high   low    high   low    high   z0     zn0    vdd0   vbn    mux2
x1     high   low    low    high   low    high   z1     zn1    vdd1   vbn    mux2
x2     low    high   high   low    low    high   z2     zn2    vdd2   vbn    mux2
x3     high   low    high   low    low    high   z3     zn3    vdd3   vbn    mux2
x4     low    high   low    high   high   low    z4     zn4    vdd4   vbn    mux2
x5     high   low    low    high   high   low    z5     zn5    vdd5   vbn    mux2
x6     low    high   high   low    high   low    z6     zn6    vdd6   vbn    mux2
x7     high   low    high   low    high   low    z7     zn7    vdd7   vbn    mux2
x8     bottom top    bottom top    bottom top    z8     zn8    vdd8   vbn    mux2
x9     top    bottom bottom top    bottom top    z9     zn9    vdd9   vbn    mux2
x10    bottom top    top    bottom bottom top    z10    zn10   vdd10  vbn    mux2
x11    top    bottom top    bottom bottom top    z11    zn11   vdd11  vbn    mux2
x12    bottom top    bottom top    top    bottom z12    zn12   vdd12  vbn    mux2
x13    top    bottom bottom top    top    bottom z13    zn13   vdd13  vbn    mux2
x14    bottom top    top    bottom top    bottom z14    zn14   vdd14  vbn    mux2
x15    top    bottom top    bottom top    bottom z15    zn15   vdd15  vbn    mux2

*=== Input charge ==============================================================
* D0 toggles with S low, S toggles with D0 low and D1 high, each mux into one
* x1 input
vtd    td     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtdn   tdn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vts    ts     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtsn   tsn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xtd    td     tdn    low    high   low    high   zd     znd    vdd    vbn    mux2
xts    low    high   high   low    ts     tsn    zs     zns    vdd    vbn    mux2
xld    zd     znd    yd     ynd    vdd    vbn    buffer
xls    zs     zns    ys     yns    vdd    vbn    buffer
czd    zd     0      {link}
cznd   znd    0      {link}
czs    zs     0      {link}
czns   zns    0      {link}
.endif

*=== Figures ===================================================================
.option method=gear
.csparam measure_run={measure}
.csparam stop_time={stop}

.control
set num_threads=1

if measure_run > 0
  op
  let n = 0
  while n le 15
    let level_z  = v(z{$&n})
    let level_zn = v(zn{$&n})
    let supply   = -i(vdd{$&n})
    echo "vector{$&n}_z = $&level_z"
    echo "vector{$&n}_zn = $&level_zn"
    echo "vector{$&n}_supply = $&supply"
    foreach part xt xs xsn xd1 xd1n xd0 xd0n
      let room    = @n.x{$&n}.{$part}.nsg13_lv_nmos[vds] - @n.x{$&n}.{$part}.nsg13_lv_nmos[vdss]
      let current = @n.x{$&n}.{$part}.nsg13_lv_nmos[ids]
      echo "vector{$&n}_{$part}_room = $&room"
      echo "vector{$&n}_{$part}_current = $&current"
    end
    let n = n + 1
  end
end

set run_stop = "$&stop_time"
tran 5p $run_stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(zm) v(znm)

if measure_run > 0
  meas tran d_rise_integral integ i(vtd) from=0.5n to=2.5n
  meas tran d_fall_integral integ i(vtd) from=2.5n to=4.5n
  meas tran s_rise_integral integ i(vts) from=0.5n to=2.5n
  meas tran s_fall_integral integ i(vts) from=2.5n to=4.5n
  echo "d_charge_rise = $&d_rise_integral"
  echo "d_charge_fall = $&d_fall_integral"
  echo "s_charge_rise = $&s_rise_integral"
  echo "s_charge_fall = $&s_fall_integral"
end
.endc

.end
