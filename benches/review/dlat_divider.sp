* extracted cml_dlat_x1 divide-by-two clocked by one cml_buf_x1
*-------------------------------------------------------------------------------
* dlat_divider.sp     clock levels at the latch pins, divider toggle
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
* run_dlat_review.sh rewrites these lines for each corner
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Iteration limits ==========================================================
* ngspice's own defaults, stated because the scripts run without a time limit
.options itl1=100 itl2=50 gminsteps=1 srcsteps=1

*=== Extracted cells ===========================================================
.include cells.spice

.param freq=1.28g edge=30p wire=5f periods=24
.param high={vdd-0.04} low={vdd-0.35}

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

vdd    vdd    0      {vdd}

*=== Clock buffer ==============================================================
va     a      0      pulse({low}  {high} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
van    an     0      pulse({high} {low}  0 {edge} {edge} {0.5/freq-edge} {1/freq})

xclock a      an     ck     ckn    vbn    vdd    0      cml_buf_x1
cck    ck     0      {wire}
cckn   ckn    0      {wire}

*=== Divider ===================================================================
* master open while CK is low, slave while CK is high, slave Q_N back to D
xmaster qn    q      ckn    ck     m      mn     vbn    vdd    0      cml_dlat_x1
xslave  m     mn     ck     ckn    q      qn     vbn    vdd    0      cml_dlat_x1
xload   q     qn     y      yn     vbn    vdd    0      cml_buf_x1

* The master's outputs get the same wiring as the slave's, as in the
* architecture's divider study.
cm     m      0      {wire}
cmn    mn     0      {wire}
cq     q      0      {wire}
cqn    qn     0      {wire}
cy     y      0      {wire}
cyn    yn     0      {wire}

* The loop has a balanced operating point, so Q is held apart while it is
* solved and released at the start of the transient.
.ic v(q)={vdd} v(qn)={vdd-0.4}

.option method=gear

*=== Figures ===================================================================
* run_dlat_review.sh judges the waveform of every corner.
.csparam vdd={vdd}
.csparam freq={freq}
.csparam periods={periods}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "divider_vdd_v = $&vdd"
echo "divider_freq_hz = $&freq"
echo "divider_periods = $&periods"
let stop = periods / freq
set stop = "$&stop"
tran 2p $stop 0 2p
wrdata divider.txt v(ck) v(ckn) v(q) v(qn)
.endc

.end
