* cml_buf_x1 and cml_and2_x1 levels and headroom through the bias cell
*-------------------------------------------------------------------------------
* ff_levels.sp        levels, tail current and headroom in every vector
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
* run_ff_review.sh rewrites these lines for each corner and mismatch seed
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.option seed=1

*=== Iteration limits ==========================================================
* ngspice's own defaults, stated because the scripts run without a time limit
.options itl1=100 itl2=50 gminsteps=1 srcsteps=1

*=== Extracted cells ===========================================================
* run_ff_review.sh writes cells.spice from build/extracted, and probes.inc
* with the headroom of every MOS finger of the buffer and the and2
.include cells.spice

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

*=== Weakest legal levels ======================================================
vhigh  high   0      {vdd-0.04}
vlow   low    0      {vdd-0.35}

* inputs of vector 0, set again by alter for each vector
vina   a      0      {vdd-0.35}
vinan  a_n    0      {vdd-0.04}
vinb   b      0      {vdd-0.35}
vinbn  b_n    0      {vdd-0.04}

*=== Cells, each on its own supply =============================================
vbuf   vbuf   0      {vdd}
xbuf   a      a_n    z      z_n    vbn    vbuf   0      cml_buf_x1

vand   vand   0      {vdd}
xand   a      a_n    b      b_n    and_z  and_z_n vbn   vand   0      cml_and2_x1

*=== Vectors ===================================================================
* Vector n holds A = n mod 2 and B = n div 2, and the buffer takes A. One
* instance of each cell goes through every vector, so that under mismatch a
* swing is that of one gate and not the difference of two.
.control
set num_threads=1

op
set vector = 0
let level  = v(high)
set high   = "$&level"
let level  = v(low)
set low    = "$&level"
let replica = (v(vbias)-v(xbias.rep))*1000
echo "replica_swing_mv = $&replica"
let drop_z    = (v(vbuf)-v(z))*1000
let drop_z_n  = (v(vbuf)-v(z_n))*1000
let drop_az   = (v(vand)-v(and_z))*1000
let drop_az_n = (v(vand)-v(and_z_n))*1000
echo "buf_z_drop_mv_v$vector = $&drop_z"
echo "buf_z_n_drop_mv_v$vector = $&drop_z_n"
echo "and2_z_drop_mv_v$vector = $&drop_az"
echo "and2_z_n_drop_mv_v$vector = $&drop_az_n"
.include probes.inc

alter vina  dc = $high
alter vinan dc = $low
op
set vector = 1
let tail      = -i(vbuf)*1e6
echo "tail_ua = $&tail"
let drop_z    = (v(vbuf)-v(z))*1000
let drop_z_n  = (v(vbuf)-v(z_n))*1000
let drop_az   = (v(vand)-v(and_z))*1000
let drop_az_n = (v(vand)-v(and_z_n))*1000
echo "buf_z_drop_mv_v$vector = $&drop_z"
echo "buf_z_n_drop_mv_v$vector = $&drop_z_n"
echo "and2_z_drop_mv_v$vector = $&drop_az"
echo "and2_z_n_drop_mv_v$vector = $&drop_az_n"
.include probes.inc

alter vina  dc = $low
alter vinan dc = $high
alter vinb  dc = $high
alter vinbn dc = $low
op
set vector = 2
let drop_az   = (v(vand)-v(and_z))*1000
let drop_az_n = (v(vand)-v(and_z_n))*1000
echo "and2_z_drop_mv_v$vector = $&drop_az"
echo "and2_z_n_drop_mv_v$vector = $&drop_az_n"
.include probes.inc

alter vina  dc = $high
alter vinan dc = $low
op
set vector = 3
let drop_az   = (v(vand)-v(and_z))*1000
let drop_az_n = (v(vand)-v(and_z_n))*1000
echo "and2_z_drop_mv_v$vector = $&drop_az"
echo "and2_z_n_drop_mv_v$vector = $&drop_az_n"
.include probes.inc
.endc

.end
