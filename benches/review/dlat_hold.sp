* two extracted cml_dlat_x1 holding 1 and 0 while D toggles
*-------------------------------------------------------------------------------
* dlat_hold.sp        hold margin, levels and ripple under toggling D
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

.param freq=1.28g edge=30p wire=5f close=2n hold=100n
.param high={vdd-0.04} low={vdd-0.35}
.param first={close+edge+0.25/freq}

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

vdd    vdd    0      {vdd}

*=== Clock =====================================================================
* open from the start, closed at close for the rest of the run
vg     g      0      pwl(0 {high} {close} {high} {close+edge} {low})
vgn    gn     0      pwl(0 {low}  {close} {low}  {close+edge} {high})

*=== Data ======================================================================
* Each latch sees its stored value while open. D then toggles at 2.56 Gb/s,
* its first edge a quarter period after G is low.
vd1    d1     0      pulse({high} {low}  {first} {edge} {edge} {0.5/freq-edge} {1/freq})
vd1n   d1n    0      pulse({low}  {high} {first} {edge} {edge} {0.5/freq-edge} {1/freq})
vd0    d0     0      pulse({low}  {high} {first} {edge} {edge} {0.5/freq-edge} {1/freq})
vd0n   d0n    0      pulse({high} {low}  {first} {edge} {edge} {0.5/freq-edge} {1/freq})

*=== Latches and loads =========================================================
xone   d1     d1n    g      gn     q1     qn1    vbn    vdd    0      cml_dlat_x1
xzero  d0     d0n    g      gn     q0     qn0    vbn    vdd    0      cml_dlat_x1

xload1 q1     qn1    y1     yn1    vbn    vdd    0      cml_buf_x1
xload0 q0     qn0    y0     yn0    vbn    vdd    0      cml_buf_x1

cq1    q1     0      {wire}
cqn1   qn1    0      {wire}
cq0    q0     0      {wire}
cqn0   qn0    0      {wire}
cy1    y1     0      {wire}
cyn1   yn1    0      {wire}
cy0    y0     0      {wire}
cyn0   yn0    0      {wire}

.option method=gear

*=== Figures ===================================================================
* The holding window runs from the end of G's edge for the whole 100 ns, so
* the closing step counts as a disturbance too.
.csparam vdd={vdd}
.csparam start={close+edge}
.csparam stop={close+edge+hold}
.csparam before={close-0.1n}

.control
set num_threads=1

let finish = stop + 0.1n
set finish = "$&finish"
set start  = "$&start"
set stop   = "$&stop"
set before = "$&before"
set supply = "$&vdd"
tran 5p $finish 0 5p

let one_diff  = v(q1) - v(qn1)
let zero_diff = v(qn0) - v(q0)
meas tran one_open   find one_diff  at=$before
meas tran zero_open  find zero_diff at=$before
meas tran one_least  min  one_diff  from=$start to=$stop
meas tran zero_least min  zero_diff from=$start to=$stop
meas tran one_high   min  v(q1)     from=$start to=$stop
meas tran one_low    max  v(qn1)    from=$start to=$stop
meas tran zero_high  min  v(qn0)    from=$start to=$stop
meas tran zero_low   max  v(q0)     from=$start to=$stop
meas tran one_q      pp   v(q1)     from=$start to=$stop
meas tran one_qn     pp   v(qn1)    from=$start to=$stop
meas tran zero_q     pp   v(q0)     from=$start to=$stop
meas tran zero_qn    pp   v(qn0)    from=$start to=$stop
meas tran d_swing    pp   v(d1)     from=$start to=$stop

let hold_one_open_mv        = one_open * 1000
let hold_zero_open_mv       = zero_open * 1000
let hold_one_least_mv       = one_least * 1000
let hold_zero_least_mv      = zero_least * 1000
let hold_one_voh_drop_mv    = ($supply - one_high) * 1000
let hold_one_vol_drop_mv    = ($supply - one_low) * 1000
let hold_zero_voh_drop_mv   = ($supply - zero_high) * 1000
let hold_zero_vol_drop_mv   = ($supply - zero_low) * 1000
let hold_one_q_ripple_mv    = one_q * 1000
let hold_one_qn_ripple_mv   = one_qn * 1000
let hold_zero_q_ripple_mv   = zero_q * 1000
let hold_zero_qn_ripple_mv  = zero_qn * 1000
let hold_ns                 = ($stop - $start) * 1e9
let hold_d_swing_mv         = d_swing * 1000
echo "hold_one_open_mv = $&hold_one_open_mv"
echo "hold_zero_open_mv = $&hold_zero_open_mv"
echo "hold_one_least_mv = $&hold_one_least_mv"
echo "hold_zero_least_mv = $&hold_zero_least_mv"
echo "hold_one_voh_drop_mv = $&hold_one_voh_drop_mv"
echo "hold_one_vol_drop_mv = $&hold_one_vol_drop_mv"
echo "hold_zero_voh_drop_mv = $&hold_zero_voh_drop_mv"
echo "hold_zero_vol_drop_mv = $&hold_zero_vol_drop_mv"
echo "hold_one_q_ripple_mv = $&hold_one_q_ripple_mv"
echo "hold_one_qn_ripple_mv = $&hold_one_qn_ripple_mv"
echo "hold_zero_q_ripple_mv = $&hold_zero_q_ripple_mv"
echo "hold_zero_qn_ripple_mv = $&hold_zero_qn_ripple_mv"
echo "hold_ns = $&hold_ns"
echo "hold_d_swing_mv = $&hold_d_swing_mv"
.endc

.end
