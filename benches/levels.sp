* cml_buf_x1 and cml_and2_x1 output levels at the weakest legal drive
*-------------------------------------------------------------------------------
* levels.sp           gate levels and tail current through the bias
*-------------------------------------------------------------------------------

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

*=== Buffers in both states, each on its own supply ============================
vone   vone   0      {vdd}
vzero  vzero  0      {vdd}
vhigh  high   0      {vdd-0.04}
vlow   low    0      {vdd-0.35}

xone   high   low    z1     zn1    vbn    vone   0      cml_buf_x1
xzero  low    high   z0     zn0    vbn    vzero  0      cml_buf_x1

*=== Buffers on a ground offset by the largest allowed difference ==============
* A served cell's VSS may sit 3.5 mV above or below the bias cell's, which
* moves an x1 tail by 2 % at most.
.param ground=3.5m
vraise raise  0      {ground}
vlower lower  0      {-ground}
vup    vup    0      {vdd}
vdown  vdown  0      {vdd}

xup    high   low    zu     znu    vbn    vup    raise  cml_buf_x1
xdown  high   low    zd     znd    vbn    vdown  lower  cml_buf_x1

*=== And2 in every input vector, each on its own supply ========================
* vector n holds A = n mod 2 and B = n div 2
vand0  vand0  0      {vdd}
vand1  vand1  0      {vdd}
vand2  vand2  0      {vdd}
vand3  vand3  0      {vdd}

xand0  low    high   low    high   and_z0 and_zn0 vbn   vand0  0      cml_and2_x1
xand1  high   low    low    high   and_z1 and_zn1 vbn   vand1  0      cml_and2_x1
xand2  low    high   high   low    and_z2 and_zn2 vbn   vand2  0      cml_and2_x1
xand3  high   low    high   low    and_z3 and_zn3 vbn   vand3  0      cml_and2_x1

*=== Worst levels over both nets, mV below VDD =================================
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
let tail_raised_ua         = -i(vup)*1e6
let tail_lowered_ua        = -i(vdown)*1e6
let replica_swing_mv       = (v(vbias)-v(xbias.rep))*1000
* and2: Z is high in vector 3 only, Z_N in vectors 0 to 2
let and_z_high     = v(vand3)-v(and_z3)
let and_z_low01    = (v(vand0)-v(and_z0)+v(vand1)-v(and_z1)-abs(v(vand0)-v(and_z0)-v(vand1)+v(and_z1)))/2
let and_z_low      = (and_z_low01+v(vand2)-v(and_z2)-abs(and_z_low01-v(vand2)+v(and_z2)))/2
let and_zn_low     = v(vand3)-v(and_zn3)
let and_zn_high01  = (v(vand0)-v(and_zn0)+v(vand1)-v(and_zn1)+abs(v(vand0)-v(and_zn0)-v(vand1)+v(and_zn1)))/2
let and_zn_high    = (and_zn_high01+v(vand2)-v(and_zn2)+abs(and_zn_high01-v(vand2)+v(and_zn2)))/2
let and_z_swing    = and_z_low-and_z_high
let and_zn_swing   = and_zn_low-and_zn_high

* greatest swing of each net: its highest V_OH less its lowest V_OL
let and_z_far01    = (v(vand0)-v(and_z0)+v(vand1)-v(and_z1)+abs(v(vand0)-v(and_z0)-v(vand1)+v(and_z1)))/2
let and_z_far      = (and_z_far01+v(vand2)-v(and_z2)+abs(and_z_far01-v(vand2)+v(and_z2)))/2
let and_zn_near01  = (v(vand0)-v(and_zn0)+v(vand1)-v(and_zn1)-abs(v(vand0)-v(and_zn0)-v(vand1)+v(and_zn1)))/2
let and_zn_near    = (and_zn_near01+v(vand2)-v(and_zn2)-abs(and_zn_near01-v(vand2)+v(and_zn2)))/2
let and_z_wide     = and_z_far-and_z_high
let and_zn_wide    = and_zn_low-and_zn_near

let cml_and2_x1_voh_drop_mv = (and_z_high+and_zn_high+abs(and_z_high-and_zn_high))/2*1000
let cml_and2_x1_vol_drop_mv = (and_z_low+and_zn_low-abs(and_z_low-and_zn_low))/2*1000
let cml_and2_x1_swing_mv    = (and_z_swing+and_zn_swing-abs(and_z_swing-and_zn_swing))/2*1000
let cml_and2_x1_swing_greatest_mv = (and_z_wide+and_zn_wide+abs(and_z_wide-and_zn_wide))/2*1000
echo "cml_buf_x1_voh_drop_mv = $&cml_buf_x1_voh_drop_mv"
echo "cml_buf_x1_vol_drop_mv = $&cml_buf_x1_vol_drop_mv"
echo "cml_buf_x1_swing_mv = $&cml_buf_x1_swing_mv"
echo "tail_ua = $&tail_ua"
echo "tail_raised_ua = $&tail_raised_ua"
echo "tail_lowered_ua = $&tail_lowered_ua"
echo "replica_swing_mv = $&replica_swing_mv"
echo "cml_and2_x1_voh_drop_mv = $&cml_and2_x1_voh_drop_mv"
echo "cml_and2_x1_vol_drop_mv = $&cml_and2_x1_vol_drop_mv"
echo "cml_and2_x1_swing_mv = $&cml_and2_x1_swing_mv"
echo "cml_and2_x1_swing_greatest_mv = $&cml_and2_x1_swing_greatest_mv"
.endc

.end
