* five cml_buf_x1 in a chain through the bias cell, a sixth as the load
*-------------------------------------------------------------------------------
* chain.sp            stage-5 opening over a list of rates
*-------------------------------------------------------------------------------

.param freq=1.28e9 edge=30p wire=5f

*=== Bias on its own supply ====================================================
vbias  vbias  0      {vdd}
xbias  vbn    vbias  0      cml_bias_x1

*=== Chain =====================================================================
* stage 1 has a supply of its own, so its tail current can be read
vdd    vdd    0      {vdd}
vone   vone   0      {vdd}

va     a0     0      pulse({vdd-0.35} {vdd-0.04} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
van    an0    0      pulse({vdd-0.04} {vdd-0.35} 0 {edge} {edge} {0.5/freq-edge} {1/freq})

x1     a0  an0 a1  an1 vbn  vone 0  cml_buf_x1
x2     a1  an1 a2  an2 vbn  vdd  0  cml_buf_x1
x3     a2  an2 a3  an3 vbn  vdd  0  cml_buf_x1
x4     a3  an3 a4  an4 vbn  vdd  0  cml_buf_x1
x5     a4  an4 a5  an5 vbn  vdd  0  cml_buf_x1
x6     a5  an5 a6  an6 vbn  vdd  0  cml_buf_x1

c1     a1  0  {wire}
c1n    an1 0  {wire}
c2     a2  0  {wire}
c2n    an2 0  {wire}
c3     a3  0  {wire}
c3n    an3 0  {wire}
c4     a4  0  {wire}
c4n    an4 0  {wire}
c5     a5  0  {wire}
c5n    an5 0  {wire}
c6     a6  0  {wire}
c6n    an6 0  {wire}

.option method=gear

*=== Figures ===================================================================
* Each rate runs ten periods; the post script judges stages 1 and 5 in every
* file.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let stage1_swing_mv = (v(an1) - v(a1)) * 1000
let stage1_voh_drop_mv = (v(vone) - v(an1)) * 1000
let stage1_vol_drop_mv = (v(vone) - v(a1)) * 1000
let stage1_tail_ua = -i(vone) * 1e6
echo "stage1_swing_mv = $&stage1_swing_mv"
echo "stage1_voh_drop_mv = $&stage1_voh_drop_mv"
echo "stage1_vol_drop_mv = $&stage1_vol_drop_mv"
echo "stage1_tail_ua = $&stage1_tail_ua"

foreach rate 0.75e9 1.0e9 1.25e9 1.28e9 1.5e9 1.75e9 2.0e9 2.25e9 2.5e9 2.56e9 2.75e9 3.0e9
  alterparam freq = $rate
  reset
  let stop = 10 / $rate
  set stop = "$&stop"
  tran 5p $stop 0 5p
  wrdata chain_$rate v(a1) v(an1) v(a5) v(an5)
  destroy all
end
.endc

.end
