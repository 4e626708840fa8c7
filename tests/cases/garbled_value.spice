* cml_buf_x1 with a width that is no number
*-------------------------------------------------------------------------------
* garbled_value.spice width with an unknown suffix
*-------------------------------------------------------------------------------
.SUBCKT cml_buf_x1
+ A A_N Z Z_N VBN VDD VSS

xMT
+ TAIL VBN VSS VSS
+ sg13_lv_nmos
+ w='1.4q' l='0.5u' ng='2' m='1'

.ENDS
