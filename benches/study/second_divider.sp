* divide-by-two from two stacked latches at 0.40 VDD
*-------------------------------------------------------------------------------
* second_divider.sp   latch levels, headroom and divider toggle
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param tail=4 clock=16 data=6 hold=8 load=1
.param measure=1 fclk=1.28g stop=14.1n
.param vih=0.04 vil=0.35 edge=30p wire=2f link=5f
.include second_unit.inc

*=== Cell ======================================================================
* Q follows D while G is high. The clock pair is the lower level, the data pair
* and the cross-coupled hold pair share the upper level.
.subckt latch d dn g gn q qn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}  l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
xg     sd     g      tail   0            sg13_lv_nmos w={clock*0.7u} l=0.13u ng={clock}
+                                        as={clock*ain} ps={clock*pin} ad={clock*ain} pd={clock*pin}
xgn    sh     gn     tail   0            sg13_lv_nmos w={clock*0.7u} l=0.13u ng={clock}
+                                        as={clock*ain} ps={clock*pin} ad={clock*ain} pd={clock*pin}
xd     qn     d      sd     0            sg13_lv_nmos w={data*0.7u}  l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xdn    q      dn     sd     0            sg13_lv_nmos w={data*0.7u}  l=0.13u ng={data}
+                                        as={data*ain} ps={data*pin} ad={data*ain} pd={data*pin}
xh     qn     q      sh     0            sg13_lv_nmos w={hold*0.7u}  l=0.13u ng={hold}
+                                        as={hold*ain} ps={hold*pin} ad={hold*ain} pd={hold*pin}
xhn    q      qn     sh     0            sg13_lv_nmos w={hold*0.7u}  l=0.13u ng={hold}
+                                        as={hold*ain} ps={hold*pin} ad={hold*ain} pd={hold*pin}
xrqn   vdd    qn     0      rppd         w=0.5u l={load*rload} postsim=1
xrq    vdd    q      0      rppd         w=0.5u l={load*rload} postsim=1
cq     q      0      {wire}
cqn    qn     0      {wire}
.ends

*=== Divider ===================================================================
* master open while CK is low, slave while CK is high, Q_N back to D
vdd    vdd    0      {vdd}
vck    ck     0      pulse({vdd-vil} {vdd-vih} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
vckn   ckn    0      pulse({vdd-vih} {vdd-vil} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})

xmaster qn    q      ckn    ck     m      mn     vdd    vbn    latch
xslave  m     mn     ck     ckn    q      qn     vdd    vbn    latch
xload  q      qn     y      yn     vdd    vbn    buffer
cm     m      0      {link}
cmn    mn     0      {link}
cq     q      0      {link}
cqn    qn     0      {link}

* The loop has a balanced operating point, so Q is held apart while it is
* solved and released at the start of the transient.
.ic v(q)={vdd} v(qn)={vdd-0.4}

.if (measure == 1)
*=== Static states =============================================================
* weakest legal drive (high, low) and the replica's own levels (top, bottom)
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}
vtop   top    0      {vdd}
vbottom bottom 0     {setpoint*vdd}

* G falls at 1 ns and D at 1.5 ns, at either drive
vgw    gw     0      pwl(0 {vdd-vih} 1n {vdd-vih} {1n+edge} {vdd-vil})
vgwn   gwn    0      pwl(0 {vdd-vil} 1n {vdd-vil} {1n+edge} {vdd-vih})
vdw    dw     0      pwl(0 {vdd-vih} 1.5n {vdd-vih} {1.5n+edge} {vdd-vil})
vdwn   dwn    0      pwl(0 {vdd-vil} 1.5n {vdd-vil} {1.5n+edge} {vdd-vih})
vgf    gf     0      pwl(0 {vdd} 1n {vdd} {1n+edge} {setpoint*vdd})
vgfn   gfn    0      pwl(0 {setpoint*vdd} 1n {setpoint*vdd} {1n+edge} {vdd})
vdf    df     0      pwl(0 {vdd} 1.5n {vdd} {1.5n+edge} {setpoint*vdd})
vdfn   dfn    0      pwl(0 {setpoint*vdd} 1.5n {setpoint*vdd} {1.5n+edge} {vdd})

* States 0 and 1 are open with D = 0 and D = 1. States 2 and 3 take Q = 1 and
* Q = 0 while open, close at 1 ns and see D turn against Q at 1.5 ns. A
* holding latch also has a balanced operating point, so every state is read
* from the transient at 4.5 ns. States 4 to 7 repeat them at full drive.
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
vdd4   vdd4   0      {vdd}
vdd5   vdd5   0      {vdd}
vdd6   vdd6   0      {vdd}
vdd7   vdd7   0      {vdd}
x0     low    high   high   low    q0     qn0    vdd0   vbn    latch
x1     high   low    high   low    q1     qn1    vdd1   vbn    latch
x2     dw     dwn    gw     gwn    q2     qn2    vdd2   vbn    latch
x3     dwn    dw     gw     gwn    q3     qn3    vdd3   vbn    latch
x4     bottom top    top    bottom q4     qn4    vdd4   vbn    latch
x5     top    bottom top    bottom q5     qn5    vdd5   vbn    latch
x6     df     dfn    gf     gfn    q6     qn6    vdd6   vbn    latch
x7     dfn    df     gf     gfn    q7     qn7    vdd7   vbn    latch

*=== Input charge ==============================================================
* D toggles with G high, G toggles with D high, each latch into one x1 input
vtd    td     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtdn   tdn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vtg    tg     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtgn   tgn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xtd    td     tdn    high   low    qd     qnd    vdd    vbn    latch
xtg    high   low    tg     tgn    qg     qng    vdd    vbn    latch
xld    qd     qnd    yd     ynd    vdd    vbn    buffer
xlg    qg     qng    yg     yng    vdd    vbn    buffer
cqd    qd     0      {link}
cqnd   qnd    0      {link}
cqg    qg     0      {link}
cqng   qng    0      {link}
.endif

*=== Figures ===================================================================
.option method=gear
.csparam measure_run={measure}
.csparam stop_time={stop}

.control
set num_threads=1

if measure_run > 0
  let n = 0
  while n le 7
    foreach part xt xg xgn xd xdn xh xhn
      save @n.x{$&n}.{$part}.nsg13_lv_nmos[vds]
      save @n.x{$&n}.{$part}.nsg13_lv_nmos[vdss]
      save @n.x{$&n}.{$part}.nsg13_lv_nmos[ids]
    end
    let n = n + 1
  end
  save all
end

set run_stop = "$&stop_time"
tran 5p $run_stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(q) v(qn)

if measure_run > 0
  let n = 0
  while n le 7
    meas tran level_q find v(q{$&n}) at=4.5n
    meas tran level_qn find v(qn{$&n}) at=4.5n
    meas tran supply find i(vdd{$&n}) at=4.5n
    let supply = -supply
    echo "state{$&n}_q = $&level_q"
    echo "state{$&n}_qn = $&level_qn"
    echo "state{$&n}_supply = $&supply"
    foreach part xt xg xgn xd xdn xh xhn
      let room_wave = @n.x{$&n}.{$part}.nsg13_lv_nmos[vds] - @n.x{$&n}.{$part}.nsg13_lv_nmos[vdss]
      meas tran room find room_wave at=4.5n
      meas tran current find @n.x{$&n}.{$part}.nsg13_lv_nmos[ids] at=4.5n
      echo "state{$&n}_{$part}_room = $&room"
      echo "state{$&n}_{$part}_current = $&current"
    end
    let n = n + 1
  end
  meas tran d_rise_integral integ i(vtd) from=0.5n to=2.5n
  meas tran d_fall_integral integ i(vtd) from=2.5n to=4.5n
  meas tran g_rise_integral integ i(vtg) from=0.5n to=2.5n
  meas tran g_fall_integral integ i(vtg) from=2.5n to=4.5n
  echo "d_charge_rise = $&d_rise_integral"
  echo "d_charge_fall = $&d_fall_integral"
  echo "g_charge_rise = $&g_rise_integral"
  echo "g_charge_fall = $&g_fall_integral"
end
.endc

.end
