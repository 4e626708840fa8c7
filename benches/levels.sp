* cml_buf_x1 output levels at the weakest legal drive
*-------------------------------------------------------------------------------
* levels.sp           buffer levels and tail current through the bias
*-------------------------------------------------------------------------------

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

*=== Buffers in both states, each on its own supply ===========================
vone   vone   0      {vdd}
vzero  vzero  0      {vdd}
vhigh  high   0      {vdd-0.04}
vlow   low    0      {vdd-0.25}

xone   high   low    z1     zn1    vbn    vone   0      cml_buf_x1
xzero  low    high   z0     zn0    vbn    vzero  0      cml_buf_x1

*=== Worst levels over both nets, mV below VDD ==================================
.control
set num_threads=1
op

let z_high      = v(vone)-v(z1)
let zn_high     = v(vzero)-v(zn0)
let z_low       = v(vzero)-v(z0)
let zn_low      = v(vone)-v(zn1)
let z_swing     = v(z1)-v(z0)
let zn_swing    = v(zn0)-v(zn1)

* max(a, b) = (a + b + |a - b|) / 2, min likewise with the sign turned
let cml_buf_x1_voh_drop_mv = (z_high+zn_high+abs(z_high-zn_high))/2*1000
let cml_buf_x1_vol_drop_mv = (z_low+zn_low-abs(z_low-zn_low))/2*1000
let cml_buf_x1_swing_mv    = (z_swing+zn_swing-abs(z_swing-zn_swing))/2*1000
let tail_ua                = -i(vone)*1e6
let replica_swing_mv       = (v(vbias)-v(xbias.rep))*1000
echo "cml_buf_x1_voh_drop_mv = $&cml_buf_x1_voh_drop_mv"
echo "cml_buf_x1_vol_drop_mv = $&cml_buf_x1_vol_drop_mv"
echo "cml_buf_x1_swing_mv = $&cml_buf_x1_swing_mv"
echo "tail_ua = $&tail_ua"
echo "replica_swing_mv = $&replica_swing_mv"
.endc

.end
