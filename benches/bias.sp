* cml_bias_x1 set point, tail current, start-up and supply step
*-------------------------------------------------------------------------------
* bias.sp             replica bias cell with x1 buffers on VBN
*-------------------------------------------------------------------------------

* vdd comes from the corner
.param step=0.05 tstep=200n

*=== Inputs at the weakest legal levels, A = 1 =================================
vah    ah     0      {vdd-0.04}
val    al     0      {vdd-0.35}

*=== Set point and start-up ====================================================
* Each bias cell drives forty buffers, the slowest load, whose own supply
* carries only their tails. VBN starts at 0 in the first pair and at VDD in
* the second.
vdd0   vdd0   0      {vdd}
xb0    vbn0   vdd0   0      cml_bias_x1
vbuf0  vbuf0  0      {vdd}
xl0    ah     al     z0     zn0    vbn0   vbuf0  0      cml_buf_x1  m=40

vdd1   vdd1   0      {vdd}
xb1    vbn1   vdd1   0      cml_bias_x1
vbuf1  vbuf1  0      {vdd}
xl1    ah     al     z1     zn1    vbn1   vbuf1  0      cml_buf_x1  m=40

.ic v(vbn0)=0 v(vbn1)={vdd}

*=== Supply step with one and with forty buffers ===============================
vstep  vstep  0      pwl(0 {vdd} {tstep} {vdd} {tstep+20p} {vdd*(1+step)})
xb2    vbn2   vstep  0      cml_bias_x1
xl2    ah     al     z2     zn2    vbn2   vstep  0      cml_buf_x1
xb3    vbn3   vstep  0      cml_bias_x1
xl3    ah     al     z3     zn3    vbn3   vstep  0      cml_buf_x1  m=40

*=== Figures ===================================================================
.control
set num_threads=1

op
let swing_mv   = (v(vdd0)-v(xb0.rep))*1000
let swing_from_target_mv = swing_mv-0.40*v(vdd0)*1000
let tail_ua    = -i(vbuf0)/40*1e6
let vbn_mv     = v(vbn0)*1000
let offset_mv  = (v(xb0.rep)-v(xb0.ref))*1000
let final      = v(vbn0)
set final      = "$&final"
echo "swing_mv = $&swing_mv"
echo "swing_from_target_mv = $&swing_from_target_mv"
echo "tail_ua = $&tail_ua"
echo "vbn_mv = $&vbn_mv"
echo "offset_mv = $&offset_mv"

tran 20p 600n

* settling: the last instant outside 1 % of the operating point; vectors
* of the op plot are out of reach here, so the level is a shell variable
let band       = 0.01*$final
let late       = (abs(v(vbn0)-$final) gt band)*vector(length(time))
let settle_up_ns   = time[vecmax(late)]*1e9
let late       = (abs(v(vbn1)-$final) gt band)*vector(length(time))
let settle_down_ns = time[vecmax(late)]*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"

* overshoot past the new level, in % of the step that VBN takes
let after      = v(vstep) gt v(vstep)[0]*1.001
let before     = vecmax((1-after)*vector(length(time)))
let last       = length(time)-1

let start      = v(vbn2)[before]
let settled    = v(vbn2)[last]
let sense      = 2*(settled gt start)-1
let step_1_mv  = (settled-start)*1000
let overshoot_1_pct = vecmax(sense*(v(vbn2)-settled)*after)/abs(settled-start)*100
let start      = v(vbn3)[before]
let settled    = v(vbn3)[last]
let sense      = 2*(settled gt start)-1
let step_40_mv = (settled-start)*1000
let overshoot_40_pct = vecmax(sense*(v(vbn3)-settled)*after)/abs(settled-start)*100
echo "step_1_mv = $&step_1_mv"
echo "step_40_mv = $&step_40_mv"
echo "overshoot_1_pct = $&overshoot_1_pct"
echo "overshoot_40_pct = $&overshoot_40_pct"
.endc

.end
