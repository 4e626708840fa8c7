* stacked and2 levels, delay and input capacitance at one corner
*-------------------------------------------------------------------------------
* stack_and2.sp       and2 sizing case through a replica loop
*-------------------------------------------------------------------------------

*=== Corner ====================================================================
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25

*=== Case ======================================================================
.param topology=1 k=1 tail=2 lower=24 upper=46 load=1 follower=4 source=1 wire=2f
.param vih=0.04 vil=0.25 edge=30p link=5f

*=== Cell ======================================================================
* Topology 1 stacks a tail, a lower pair on B and an upper pair on A. Topology 2
* drives the lower pair from NMOS source followers on B and B_N, each with its
* own current source on VBN, and counts their current in the cell's supply.
* Every finger is 0.7 um, with the extracted buffer's diffusion per finger.
.param ain=0.133p pin=1.08u aend=0.238p pend=2.08u

.subckt and2 a an b bn z zn vdd vbn
xt     tail   vbn    0      0            sg13_lv_nmos w={tail*0.7u}  l=0.5u  ng={tail}
+                                        as={tail*aend} ps={tail*pend} ad={tail*ain} pd={tail*pin}
.if (topology == 1)
xb     mid    b      tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xbn    z      bn     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.else
xfb    vdd    b      bs     0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xfbn   vdd    bn     bsn    0            sg13_lv_nmos w={follower*0.7u} l=0.13u ng={follower}
+                                        as={follower*ain} ps={follower*pin} ad={follower*ain} pd={follower*pin}
xsb    bs     vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xsbn   bsn    vbn    0      0            sg13_lv_nmos w={source*0.35u} l=2u ng=1
xb     mid    bs     tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
xbn    z      bsn    tail   0            sg13_lv_nmos w={lower*0.7u} l=0.13u ng={lower}
+                                        as={lower*ain} ps={lower*pin} ad={lower*ain} pd={lower*pin}
.endif
xa     zn     a      mid    0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xan    z      an     mid    0            sg13_lv_nmos w={upper*0.7u} l=0.13u ng={upper}
+                                        as={upper*ain} ps={upper*pin} ad={upper*ain} pd={upper*pin}
xrzn   vdd    zn     0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
xrz    vdd    z      0      rppd         w={k*0.5u} l={load*5.63u} postsim=1
cz     z      0      {wire}
czn    zn     0      {wire}
.ends

*=== Supply and bias loop ======================================================
vdd    vdd    0      {vdd}
vddr   vddr   0      {vdd}

* replica half-gate of k x1 units, fed apart from the cells
xrr    vddr   rep    0      rppd         w={k*0.5u} l=5.63u postsim=1
xrp    rep    vddr   rt     0            sg13_lv_nmos w={k*5.6u} l=0.13u ng={k*8}
xrt    rt     vbn    0      0            sg13_lv_nmos w={k*1.4u} l=0.5u  ng={k*2}

* ideal loop amplifier with its pole on VBN
eref   ref    0      vddr   0            {1-0.28}
bamp   drive  0      v = {vdd}*0.5*(1+tanh(2000*(v(rep)-v(ref))))
ramp   drive  vbn    1meg
cbn    vbn    0      1n

*=== Static levels, one cell per input vector ==================================
vhigh  high   0      {vdd-vih}
vlow   low    0      {vdd-vil}

* vector n holds A = n mod 2 and B = n div 2
vdd0   vdd0   0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
vdd3   vdd3   0      {vdd}
x0     low    high   low    high   z0     zn0    vdd0   vbn    and2
x1     high   low    low    high   z1     zn1    vdd1   vbn    and2
x2     low    high   high   low    z2     zn2    vdd2   vbn    and2
x3     high   low    high   low    z3     zn3    vdd3   vbn    and2

*=== Delay into a like load ====================================================
* A toggles with B high, B toggles with A high; each drives an and2 A input
vsa    a      0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vsan   an     0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)
vsb    b      0      pulse({vdd-vil} {vdd-vih} 0.5n {edge} {edge} {2n-edge} 4n)
vsbn   bn     0      pulse({vdd-vih} {vdd-vil} 0.5n {edge} {edge} {2n-edge} 4n)

xta    a      an     high   low    za     zna    vdd    vbn    and2
xtb    high   low    b      bn     zb     znb    vdd    vbn    and2
xla    za     zna    high   low    ya     yna    vdd    vbn    and2
xlb    zb     znb    high   low    yb     ynb    vdd    vbn    and2

cza    za     0      {link}
czna   zna    0      {link}
czb    zb     0      {link}
cznb   znb    0      {link}

*=== Figures ===================================================================
.option method=gear
.csparam vdd={vdd}
.csparam edge={edge}
.csparam vih={vih}
.csparam vil={vil}

.control
set num_threads=1

op
let n = 0
while n le 3
  let level_z  = v(z{$&n})
  let level_zn = v(zn{$&n})
  let supply   = -i(vdd{$&n})
  echo "vector{$&n}_z = $&level_z"
  echo "vector{$&n}_zn = $&level_zn"
  echo "vector{$&n}_supply = $&supply"
  let n = n + 1
end

tran 5p 4.5n 0 5p
let dza = v(za) - v(zna)
let dzb = v(zb) - v(znb)
meas tran a_rise when dza=0 rise=1 from=0.5n
meas tran a_fall when dza=0 fall=1 from=2.5n
meas tran b_rise when dzb=0 rise=1 from=0.5n
meas tran b_fall when dzb=0 fall=1 from=2.5n
meas tran a_charge_rise integ i(vsa) from=0.5n to=2.5n
meas tran a_charge_fall integ i(vsa) from=2.5n to=4.5n
meas tran b_charge_rise integ i(vsb) from=0.5n to=2.5n
meas tran b_charge_fall integ i(vsb) from=2.5n to=4.5n

let a_delay = max(a_rise - 0.5n - edge/2, a_fall - 2.5n - edge/2)
let b_delay = max(b_rise - 0.5n - edge/2, b_fall - 2.5n - edge/2)
let a_cap = max(abs(a_charge_rise), abs(a_charge_fall)) / (vil - vih)
let b_cap = max(abs(b_charge_rise), abs(b_charge_fall)) / (vil - vih)
echo "a_delay = $&a_delay"
echo "b_delay = $&b_delay"
echo "a_cap = $&a_cap"
echo "b_cap = $&b_cap"
.endc

.end
