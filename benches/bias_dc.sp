* cml_bias_x1 operating point for mismatch samples
*-------------------------------------------------------------------------------
* bias_dc.sp          x1 tail current and buffer swing, op only
*-------------------------------------------------------------------------------

*=== Bias and one buffer in each state ==========================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

vone   vone   0      {vdd}
vzero  vzero  0      {vdd}
vhigh  high   0      {vdd-0.04}
vlow   low    0      {vdd-0.25}
xone   high   low    z1     zn1    vbn    vone   0      cml_buf_x1
xzero  low    high   z0     zn0    vbn    vzero  0      cml_buf_x1

*=== Figures ===================================================================
.control
set num_threads=1
op
let swing_mv   = (v(vbias)-v(xbias.rep))*1000
let tail_ua    = -i(vone)*1e6
let z_swing    = v(z1)-v(z0)
let zn_swing   = v(zn0)-v(zn1)
let buf_swing_mv = (z_swing+zn_swing-abs(z_swing-zn_swing))/2*1000
echo "swing_mv = $&swing_mv"
echo "tail_ua = $&tail_ua"
echo "buf_swing_mv = $&buf_swing_mv"
.endc

.end
