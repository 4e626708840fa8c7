* extracted cml_dlat_x1 closing on a late D, over a list of setup times
*-------------------------------------------------------------------------------
* dlat_setup.sp       setup sweep of D against the falling edge of G
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
* run_dlat_review.sh rewrites these lines for each corner and direction
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param rise=1

*=== Iteration limits ==========================================================
* ngspice's own defaults, stated because the scripts run without a time limit
.options itl1=100 itl2=50 gminsteps=1 srcsteps=1

*=== Extracted cells ===========================================================
.include cells.spice

* A straight ramp of 100 ps takes 60 ps from 20 % to 80 %.
.param ramp=100p load=12f close=0.8n read=1.5n settled=0.4n setup=0
.param high={vdd-0.04} low={vdd-0.35}
.param old={rise*low+(1-rise)*high} new={rise*high+(1-rise)*low}
.param turn={close-setup}

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

vdd    vdd    0      {vdd}

*=== Clock and data ============================================================
* G falls with its midpoint at close, D turns with its midpoint at turn and
* keeps the new value to the end of the run.
vg     g      0      pwl(0 {high} {close-ramp/2} {high} {close+ramp/2} {low})
vgn    gn     0      pwl(0 {low}  {close-ramp/2} {low}  {close+ramp/2} {high})
vd     d      0      pwl(0 {old}  {turn-ramp/2}  {old}  {turn+ramp/2}  {new})
vdn    dn     0      pwl(0 {new}  {turn-ramp/2}  {new}  {turn+ramp/2}  {old})

*=== Latch =====================================================================
xlatch d      dn     g      gn     q      qn     vbn    vdd    0      cml_dlat_x1
cq     q      0      {load}
cqn    qn     0      {load}

.option method=gear

*=== Sweep =====================================================================
* One line a run: direction, setup asked, setup measured (ps), Q - Q_N while
* open on the old value and 1.5 ns after G falls (mV).
.csparam rise={rise}
.csparam close={close}
.csparam read={read}
.csparam settled={settled}

.control
set num_threads=1

let stop = close + read + 10p
let at_read = close + read
let at_settled = close - settled
set stop       = "$&stop"
set at_read    = "$&at_read"
set at_settled = "$&at_settled"
set direction  = "$&rise"

foreach setup_ps 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90
  alterparam setup = {$setup_ps}p
  reset
  tran 5p $stop 0 5p
  meas tran clock_at when v(g)=v(gn) cross=1
  meas tran data_at  when v(d)=v(dn) cross=1
  let diff = v(q) - v(qn)
  meas tran before find diff at=$at_settled
  meas tran after  find diff at=$at_read
  let measured = (clock_at - data_at) * 1e12
  let before_mv = before * 1000
  let after_mv = after * 1000
  echo "setup_run $direction $setup_ps $&measured $&before_mv $&after_mv"
  destroy all
end
.endc

.end
