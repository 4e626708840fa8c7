* extracted cml_dlat_x1 clock pins driven by ideal ramps
*-------------------------------------------------------------------------------
* dlat_clock_cap.sp   charge drawn by G and G_N on each edge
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

.param edge=30p wire=5f fall=1n rise=3n settle=2n
.param high={vdd-0.04} low={vdd-0.35}

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

vdd    vdd    0      {vdd}
vhigh  high   0      {high}
vlow   low    0      {low}

*=== Clock sources =============================================================
* Each latch has its own pair of sources, so that its charge can be read. G
* falls at fall (the latch closes) and rises at rise (it opens again).
vg1    g1     0      pwl(0 {high} {fall} {high} {fall+edge} {low}  {rise} {low}  {rise+edge} {high})
vgn1   gn1    0      pwl(0 {low}  {fall} {low}  {fall+edge} {high} {rise} {high} {rise+edge} {low})
vg0    g0     0      pwl(0 {high} {fall} {high} {fall+edge} {low}  {rise} {low}  {rise+edge} {high})
vgn0   gn0    0      pwl(0 {low}  {fall} {low}  {fall+edge} {high} {rise} {high} {rise+edge} {low})

*=== Latches and loads =========================================================
* D is steady, high in xone and low in xzero.
xone   high   low    g1     gn1    q1     qn1    vbn    vdd    0      cml_dlat_x1
xzero  low    high   g0     gn0    q0     qn0    vbn    vdd    0      cml_dlat_x1

xload1 q1     qn1    y1     yn1    vbn    vdd    0      cml_buf_x1
xload0 q0     qn0    y0     yn0    vbn    vdd    0      cml_buf_x1

cq1    q1     0      {wire}
cqn1   qn1    0      {wire}
cq0    q0     0      {wire}
cqn0   qn0    0      {wire}

.option method=gear

*=== Figures ===================================================================
* Charge flowing out of each source from the start of its edge until settle
* later, in fC, positive when the source charges the pin.
.csparam fall={fall}
.csparam rise={rise}
.csparam settle={settle}

.control
set num_threads=1

let fall_end = fall + settle
let rise_end = rise + settle
set fall_start = "$&fall"
set rise_start = "$&rise"
set fall_end   = "$&fall_end"
set rise_end   = "$&rise_end"
tran 1p $rise_end 0 1p

foreach level high low
  if $level eq high
    set n = 1
  else
    set n = 0
  end
  meas tran g_fall  integ i(vg$n)  from=$fall_start to=$fall_end
  meas tran g_rise  integ i(vg$n)  from=$rise_start to=$rise_end
  meas tran gn_fall integ i(vgn$n) from=$rise_start to=$rise_end
  meas tran gn_rise integ i(vgn$n) from=$fall_start to=$fall_end
  let charge_g_fall  = -g_fall * 1e15
  let charge_g_rise  = -g_rise * 1e15
  let charge_gn_fall = -gn_fall * 1e15
  let charge_gn_rise = -gn_rise * 1e15
  echo "charge_g_rise_d_{$level}_fc = $&charge_g_rise"
  echo "charge_g_fall_d_{$level}_fc = $&charge_g_fall"
  echo "charge_gn_rise_d_{$level}_fc = $&charge_gn_rise"
  echo "charge_gn_fall_d_{$level}_fc = $&charge_gn_fall"
end
.endc

.end
