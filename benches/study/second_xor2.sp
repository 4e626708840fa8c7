* stacked xor2 at 0.40 VDD
*-------------------------------------------------------------------------------
* second_xor2.sp      xor2 levels, headroom and toggle opening
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param tail=4 lower=16 upper=8 load=1
.param measure=1 ftoggle=1.28g stop=14.1n
.param vih=0.04 vil=0.35 edge=30p wire=2f link=5f
.include second_unit.inc

*=== Cell ======================================================================
* Z = A ^ B, the lower pair on B and two upper pairs on A crossed to the outputs
.subckt xor2 a an b bn z zn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}  l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
xb     s1     b      tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xbn    s0     bn     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xa1    z      a      s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xa1n   zn     an     s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xa0    zn     a      s0     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xa0n   z      an     s0     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xrzn   vdd    zn     0      rppd         w=0.5u l={load*rload} postsim=1
xrz    vdd    z      0      rppd         w=0.5u l={load*rload} postsim=1
cz     z      0      {wire}
czn    zn     0      {wire}
.ends

*=== Toggles ===================================================================
* A toggles with B high, B toggles with A high, each xor2 into one x1 input
vdd    vdd    0      {vdd}
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}
vpa    pa     0      pulse({vdd-vil} {vdd-vih} {0.25/ftoggle} {edge} {edge} {0.5/ftoggle-edge} {1/ftoggle})
vpan   pan    0      pulse({vdd-vih} {vdd-vil} {0.25/ftoggle} {edge} {edge} {0.5/ftoggle-edge} {1/ftoggle})
vpb    pb     0      pulse({vdd-vil} {vdd-vih} {0.25/ftoggle} {edge} {edge} {0.5/ftoggle-edge} {1/ftoggle})
vpbn   pbn    0      pulse({vdd-vih} {vdd-vil} {0.25/ftoggle} {edge} {edge} {0.5/ftoggle-edge} {1/ftoggle})

xpa    pa     pan    high   low    za     zna    vdd    vbn    xor2
xpb    high   low    pb     pbn    zb     znb    vdd    vbn    xor2
xla    za     zna    ya     yna    vdd    vbn    buffer
xlb    zb     znb    yb     ynb    vdd    vbn    buffer
cza    za     0      {link}
czna   zna    0      {link}
czb    zb     0      {link}
cznb   znb    0      {link}

.if (measure == 1)
*=== Static levels, one cell per input vector ==================================
* weakest legal drive (high, low) and the replica's own levels (top, bottom)
vtop   top    0      {vdd}
vbottom bottom 0     {setpoint*vdd}

* vector n holds A = bit 0 and B = bit 1 of n, and vectors 4 to 7 repeat them
* at full drive
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
vdd4   vdd4   0      {vdd}
vdd5   vdd5   0      {vdd}
vdd6   vdd6   0      {vdd}
vdd7   vdd7   0      {vdd}
x0     low    high   low    high   z0     zn0    vdd0   vbn    xor2
x1     high   low    low    high   z1     zn1    vdd1   vbn    xor2
x2     low    high   high   low    z2     zn2    vdd2   vbn    xor2
x3     high   low    high   low    z3     zn3    vdd3   vbn    xor2
x4     bottom top    bottom top    z4     zn4    vdd4   vbn    xor2
x5     top    bottom bottom top    z5     zn5    vdd5   vbn    xor2
x6     bottom top    top    bottom z6     zn6    vdd6   vbn    xor2
x7     top    bottom top    bottom z7     zn7    vdd7   vbn    xor2

*=== Input charge ==============================================================
* A toggles with B high, B toggles with A high, slow enough to settle
vsa    sa     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vsan   san    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vsb    sb     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vsbn   sbn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xsa    sa     san    high   low    zsa    znsa   vdd    vbn    xor2
xsb    high   low    sb     sbn    zsb    znsb   vdd    vbn    xor2
xlsa   zsa    znsa   ysa    ynsa   vdd    vbn    buffer
xlsb   zsb    znsb   ysb    ynsb   vdd    vbn    buffer
czsa   zsa    0      {link}
cznsa  znsa   0      {link}
czsb   zsb    0      {link}
cznsb  znsb   0      {link}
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
  while n le 7
    let level_z  = v(z{$&n})
    let level_zn = v(zn{$&n})
    let supply   = -i(vdd{$&n})
    echo "vector{$&n}_z = $&level_z"
    echo "vector{$&n}_zn = $&level_zn"
    echo "vector{$&n}_supply = $&supply"
    foreach part xt xb xbn xa1 xa1n xa0 xa0n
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
wrdata wave.txt v(za) v(zna) v(zb) v(znb)

if measure_run > 0
  meas tran a_rise_integral integ i(vsa) from=0.5n to=2.5n
  meas tran a_fall_integral integ i(vsa) from=2.5n to=4.5n
  meas tran b_rise_integral integ i(vsb) from=0.5n to=2.5n
  meas tran b_fall_integral integ i(vsb) from=2.5n to=4.5n
  echo "a_charge_rise = $&a_rise_integral"
  echo "a_charge_fall = $&a_fall_integral"
  echo "b_charge_rise = $&b_rise_integral"
  echo "b_charge_fall = $&b_fall_integral"
end
.endc

.end
