* divide-by-two from two stacked latches at one corner
*-------------------------------------------------------------------------------
* stack_divider.sp    latch levels and divider toggle through a replica loop
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param topology=1 k=1 tail=2 lower=24 upper=46 load=1 hold=24 follower=4 source=1 wire=2f
.param measure=1 fclk=1.28g stop=14.1n
.param vih=0.04 vil=0.25 edge=30p link=5f
.include cml_buf_x1_extracted.spice

*=== Cell ======================================================================
* Q follows D while G is high. Topology 1 stacks a tail, a lower pair on G and
* the data and hold pairs. Topology 2 drives the lower pair from NMOS source
* followers on G and G_N, each with its own current source on VBN.
.param ain=0.133p pin=1.08u aend=0.238p pend=2.08u

.subckt latch d dn g gn q qn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}  l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
.if (topology == 1)
xg     s1     g      tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xgn    s2     gn     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.else
xfg    vdd    g      gs     0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xfgn   vdd    gn     gsn    0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xcg    gs     vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xcgn   gsn    vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xg     s1     gs     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xgn    s2     gsn    tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.endif
xd     qn     d      s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xdn    q      dn     s1     0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xh     qn     q      s2     0            sg13_lv_nmos w={hold*0.7u}  l=0.13u ng={hold}
+                                        as={hold*ain} ps={hold*pin} ad={hold*ain} pd={hold*pin}
xhn    q      qn     s2     0            sg13_lv_nmos w={hold*0.7u}  l=0.13u ng={hold}
+                                        as={hold*ain} ps={hold*pin} ad={hold*ain} pd={hold*pin}
xrqn   vdd    qn     0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
xrq    vdd    q      0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
cq     q      0      {wire}
cqn    qn     0      {wire}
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

*=== Divider ===================================================================
* master open while CK is low, slave while CK is high, Q_N back to D
vck    ck     0      pulse({vdd-vil} {vdd-vih} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
vckn   ckn    0      pulse({vdd-vih} {vdd-vil} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})

xmaster qn    q      ckn    ck     m      mn     vdd    vbn    latch
xslave  m     mn     ck     ckn    q      qn     vdd    vbn    latch
xbuf   q      qn     y      yn     vbn    vdd    0      cml_buf_x1
cm     m      0      {link}
cmn    mn     0      {link}
cq     q      0      {link}
cqn    qn     0      {link}

* The loop has a balanced operating point, so Q is held apart while it is
* solved and released at the start of the transient.
.ic v(q)={vdd} v(qn)={vdd-0.3}

.if (measure == 1)
*=== Static levels, transparent and holding ====================================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

* States 0 and 1 are open with D = 0 and D = 1. States 2 and 3 take Q = 1 and
* Q = 0 while open, close at 1 ns, see D turn against Q at 1.5 ns and are read
* at 4.5 ns, because a holding latch also has a balanced operating point.
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
vgc    gc     0      pwl(0 {vdd-vih} 1n {vdd-vih} {1n+edge} {vdd-vil})
vgcn   gcn    0      pwl(0 {vdd-vil} 1n {vdd-vil} {1n+edge} {vdd-vih})
vdc    dc     0      pwl(0 {vdd-vih} 1.5n {vdd-vih} {1.5n+edge} {vdd-vil})
vdcn   dcn    0      pwl(0 {vdd-vil} 1.5n {vdd-vil} {1.5n+edge} {vdd-vih})
x0     low    high   high   low    q0     qn0    vdd0   vbn    latch
x1     high   low    high   low    q1     qn1    vdd1   vbn    latch
x2     dc     dcn    gc     gcn    q2     qn2    vdd2   vbn    latch
x3     dcn    dc     gc     gcn    q3     qn3    vdd3   vbn    latch

*=== Delay into a like load ====================================================
* D toggles with G high into a latch D input; G toggles with D high
vtd    td     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtdn   tdn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vtg    tg     0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vtgn   tgn    0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xtd    td     tdn    high   low    qd     qnd    vdd    vbn    latch
xtg    high   low    tg     tgn    qg     qng    vdd    vbn    latch
xld    qd     qnd    high   low    yd     ynd    vdd    vbn    latch

cqd    qd     0      {link}
cqnd   qnd    0      {link}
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


set stop = "$&stop"
tran 5p $stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(q) v(qn)

if measure > 0
  let n = 0
  while n le 3
    meas tran level_q find v(q{$&n}) at=4.5n
    meas tran level_qn find v(qn{$&n}) at=4.5n
    meas tran supply find i(vdd{$&n}) at=4.5n
    let supply = -supply
    echo "state{$&n}_q = $&level_q"
    echo "state{$&n}_qn = $&level_qn"
    echo "state{$&n}_supply = $&supply"
    let n = n + 1
  end
  let dqd = v(qd) - v(qnd)
  meas tran d_rise when dqd=0 rise=1 from=0.5n
  meas tran d_fall when dqd=0 fall=1 from=2.5n
  meas tran d_charge_rise integ i(vtd) from=0.5n to=2.5n
  meas tran d_charge_fall integ i(vtd) from=2.5n to=4.5n
  meas tran g_charge_rise integ i(vtg) from=0.5n to=2.5n
  meas tran g_charge_fall integ i(vtg) from=2.5n to=4.5n
  let d_delay = max(d_rise - 0.5n - edge/2, d_fall - 2.5n - edge/2)
  let d_cap = max(abs(d_charge_rise), abs(d_charge_fall)) / (vil - vih)
  let g_cap = max(abs(g_charge_rise), abs(g_charge_fall)) / (vil - vih)
  echo "d_delay = $&d_delay"
  echo "d_cap = $&d_cap"
  echo "g_cap = $&g_cap"
end
.endc

.end
