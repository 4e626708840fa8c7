* cml_buf_x1 with Z_N left off the port list
*-------------------------------------------------------------------------------
* missing_port.spice  Z_N is an inner net
*-------------------------------------------------------------------------------

.SUBCKT cml_buf_x1 VBN VDD Z A A_N VSS
X$1 \$2 VBN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=7e-07 l=5e-07 as=2.38e-13
+ ad=1.33e-13 ps=2.08e-06 pd=1.08e-06
X$2 Z_N.P0.nSD A.P0.GatPoly \$2 VSS sg13_lv_nmos w=7e-07 l=1.3e-07 as=1.33e-13
+ ad=1.33e-13 ps=1.08e-06 pd=1.08e-06
X$3 Z.P0.nSD A_N.P0.GatPoly \$2 VSS sg13_lv_nmos w=7e-07 l=1.3e-07 as=1.33e-13
+ ad=1.33e-13 ps=1.08e-06 pd=1.08e-06
X$4 Z_N.P0.GatPoly VDD.P0.GatPoly VSS rppd w=5e-07 l=5.63e-06 ps=0 b=0 m=1
X$5 Z.P0.GatPoly VDD.P1.GatPoly VSS rppd w=5e-07 l=5.63e-06 ps=0 b=0 m=1
Rext_1 A A.P0.GatPoly 56.2809836048
Rext_2 A_N A_N.P0.GatPoly 56.2809836048
Rext_3 VBN VBN.P0.GatPoly 7.98
Rext_4 VSS VSS.P0.nSD 17
Rext_5 VDD VDD.P0.GatPoly 15
Rext_6 VDD VDD.P1.GatPoly 15
Rext_7 Z Z.$0.Metal1 0.431538461538
Rext_8 Z.$0.Metal1 Z.P0.nSD 17
Rext_9 Z.$0.Metal1 Z.P0.GatPoly 15
Rext_10 Z_N Z_N.$0.Metal1 0.431538461538
Rext_11 Z_N.$0.Metal1 Z_N.P0.nSD 17
Rext_12 Z_N.$0.Metal1 Z_N.P0.GatPoly 15
Cext_1 \$2 VSS 0.554377f
Cext_2 \$2 Z.$0.Metal1 0.218544f
Cext_3 A A_N 0.0386979f
Cext_4 A_N.P0.GatPoly Z.$0.Metal1 0.204884f
Cext_5 VDD Z.$0.Metal1 0.235901f
Cext_6 Z.$0.Metal1 Z_N.$0.Metal1 0.165985f
Cext_7 VSS Z.$0.Metal1 0.481331f
.ENDS cml_buf_x1
