* cml_dlat_x1, stand-in: the extracted clock and data fingers
.subckt cml_dlat_x1 D D_N G G_N Q Q_N VBN VDD VSS
X2 sd__a_1164_96t0 D_N__label3xt0 Q__label6xt1 VSS__label0xt22 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X4 tail__a_201_96t3 G__label4xt0 sd__a_1164_96t2 VSS__label0xt14 sg13_lv_nmos ad=0.4256p pd=2.62u as=0.6048p ps=2.78u w=2.24u l=0.13u pre_layout=0
X5 tail__a_201_96t4 G__label4xt0 sd__a_1164_96t0 VSS__label0xt10 sg13_lv_nmos ad=0.4256p pd=2.62u as=0.6048p ps=2.78u w=2.24u l=0.13u pre_layout=0
X6 tail G_N__label5xt0 sh__a_2368_96t2 VSS__label0xt19 sg13_lv_nmos ad=0.4256p pd=2.62u as=0.6048p ps=2.78u w=2.24u l=0.13u pre_layout=0
X9 sd__a_1164_96t1 G__label4xt0 tail__a_201_96t4 VSS__label0xt11 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X10 VDD__label1xt1 net_21_89_2_02 VSS__label0xt15 rppd l=3.88u w=0.5u postsim=1
X13 sd__a_1164_96t2 G__label4xt0 tail__a_201_96t2 VSS__label0xt13 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X15 sh__a_2368_96t2 G_N__label5xt0 tail__a_201_96t5 VSS__label0xt18 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X19 tail__a_201_96t2 G__label4xt0 sd__a_1164_96t1 VSS__label0xt12 sg13_lv_nmos ad=0.4256p pd=2.62u as=0.6048p ps=2.78u w=2.24u l=0.13u pre_layout=0
X20 sh__a_2368_96t3 G_N__label5xt0 tail__a_201_96t3 VSS__label0xt16 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X22 sh__a_2368_96t0 G_N__label5xt0 tail VSS__label0xt20 sg13_lv_nmos ad=0.6048p pd=2.78u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X23 tail__a_201_96t5 G_N__label5xt0 sh__a_2368_96t3 VSS__label0xt17 sg13_lv_nmos ad=0.4256p pd=2.62u as=0.6048p ps=2.78u w=2.24u l=0.13u pre_layout=0
Rw19 G_N G_N__label5xt0 7.68428
Rw20 G G__label4xt0 7.68428
Cw44 G_N__label5xt0 G__label4xt0 2.065e-17
.ends cml_dlat_x1
