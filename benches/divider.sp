* two cml_dlat_x1 as a divide-by-two through the bias cell, a cml_buf_x1 as the load
*-------------------------------------------------------------------------------
* divider.sp          divide-by-two opening over clock rates and a slow edge
*-------------------------------------------------------------------------------

.param freq=1.28e9 edge=30p wire=5f start=0

* slow clock edge, 20 to 80 % time as the G and G_N max_transition
.param slow_freq=0.25e9 slow_slew=0.48n
.csparam slow_freq={slow_freq}
.csparam slow_edge={slow_slew/0.6}

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

*=== Clock at the weakest legal levels =========================================
vck    ck     0      pulse({vdd-0.35} {vdd-0.04} {start} {edge} {edge} {0.5/freq-edge} {1/freq})
vckn   ckn    0      pulse({vdd-0.04} {vdd-0.35} {start} {edge} {edge} {0.5/freq-edge} {1/freq})

*=== Divider ===================================================================
* the slave has a supply of its own, so its tail current can be read
vdd    vdd    0      {vdd}
vslave vslave 0      {vdd}

* master open while CK is low, slave while CK is high, Q_N back to D
xmaster qn    q      ckn    ck     m      mn     vbn    vdd    0  cml_dlat_x1
xslave  m     mn     ck     ckn    q      qn     vbn    vslave 0  cml_dlat_x1
xload   q     qn     y      yn     vbn    vdd    0      cml_buf_x1

cm     m      0      {wire}
cmn    mn     0      {wire}
cq     q      0      {wire}
cqn    qn     0      {wire}

* The loop and the holding slave have a balanced operating point, so Q is held
* apart while the operating point is solved and released at the start.
.ic    v(q)={vdd} v(qn)={vdd-0.4}

.option method=gear

*=== Figures ===================================================================
* An operating point would find the balanced state, so the static levels are
* read from a 2 ns run with the clock held low, in which the slave holds the Q
* of the .ic. Each rate then runs ten clock periods, and the post script judges
* Q and Q_N in every file. The last run is the slow clock with straight edges
* of slow_slew, judged like a rate but kept out of max_ghz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam start = 1
reset
tran 5p 2n 0 5p
let last = length(time) - 1
let slave_swing_mv = (v(q)[last] - v(qn)[last]) * 1000
let slave_voh_drop_mv = (v(vslave)[last] - v(q)[last]) * 1000
let slave_vol_drop_mv = (v(vslave)[last] - v(qn)[last]) * 1000
let slave_tail_ua = -i(vslave)[last] * 1e6
echo "slave_swing_mv = $&slave_swing_mv"
echo "slave_voh_drop_mv = $&slave_voh_drop_mv"
echo "slave_vol_drop_mv = $&slave_vol_drop_mv"
echo "slave_tail_ua = $&slave_tail_ua"
destroy all

alterparam start = 0
foreach rate 1.28e9 1.5e9 1.75e9 2.0e9 2.25e9 2.5e9 2.56e9 2.75e9 3.0e9 3.25e9
  alterparam freq = $rate
  reset
  let stop = 10 / $rate
  set stop = "$&stop"
  tran 5p $stop 0 10p
  wrdata divider_$rate v(q) v(qn) v(ck) v(ckn)
  destroy all
end

* The rates allow steps of up to 10 ps and the slow run 20 ps, which keeps
* the bench within the sign-off budget. The error control still takes short
* steps on the Q edges, and 5 ps steps moved no opening by more than 0.4 mV.
alterparam freq = $&slow_freq
alterparam edge = $&slow_edge
reset
let stop = 10 / slow_freq
set stop = "$&stop"
tran 5p $stop 0 20p
wrdata divider_slow v(q) v(qn) v(ck) v(ckn)
destroy all
.endc

.end
