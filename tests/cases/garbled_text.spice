* cml_buf_x1 with a line that is no SPICE statement
*-------------------------------------------------------------------------------
* garbled_text.spice  line that is no statement
*-------------------------------------------------------------------------------
.SUBCKT cml_buf_x1
+ A A_N Z Z_N VBN VDD VSS

xMT
+ TAIL VBN VSS VSS
+ sg13_lv_nmos
+ w='1.4u' l='0.5u' ng='2' m='1'
tail current source goes here
.ENDS
