* cml_buf_x1 on a raised local ground, bias set on ideal ground
*-------------------------------------------------------------------------------
* ground_drop.sp      tail current and logic-0 level against ground rise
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

*=== Supply and bias loop on ideal ground ======================================
vdd    vdd    0      {vdd}

* replica half-gate of an x1 buffer
xrr    vdd    rep    0      rppd         w=0.5u  l={rl}
xrp    rep    vdd    rt     0            sg13_lv_nmos w=5.6u l=0.13u ng=8
xrt    rt     vbn    0      0            sg13_lv_nmos w=1.4u l=0.5u  ng=2

* ideal loop amplifier, replica load node held at VDD - k*VDD
eref   ref    0      vdd    0            {1-k}
bamp   vbn    0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))

*=== Buffer on its own ground ==================================================
* Tail source, every bulk and the resistor substrate sit on the local ground,
* because the cell's substrate tie is under its own VSS rail.
vlocal vsslocal 0    0

vtail  tail0  tail   0
xt     tail0  vbn    vsslocal vsslocal   sg13_lv_nmos w=1.4u l=0.5u  ng=2
xa     zn     a      tail   vsslocal     sg13_lv_nmos w=5.6u l=0.13u ng=8
xan    z      an     tail   vsslocal     sg13_lv_nmos w=5.6u l=0.13u ng=8
xrzn   vdd    zn     vsslocal rppd       w=0.5u  l={rl}
xrz    vdd    z      vsslocal rppd       w=0.5u  l={rl}

*=== Inputs, A = 1 at the weakest legal levels =================================
va     a      0      {vdd-vih}
van    an     0      {vdd-vil}

*=== Sweep of the local ground rise in mV ======================================
.control
set num_threads=1

foreach rise 0 5 10 20 38
  let rise_v   = $rise/1000
  alter vlocal dc = $&rise_v
  op
  let tail_ua  = -i(vtail)*1e6
  let voh_mv   = (v(vdd)-v(z))*1000
  let vol_mv   = (v(vdd)-v(zn))*1000
  echo "tail_ua_dv$rise = $&tail_ua"
  echo "voh_mv_dv$rise = $&voh_mv"
  echo "vol_mv_dv$rise = $&vol_mv"
end
.endc

.end
