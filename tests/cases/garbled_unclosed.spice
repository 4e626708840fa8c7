* cml_buf_x1 cut off before .ENDS
*-------------------------------------------------------------------------------
* garbled_unclosed.spice subcircuit without .ENDS
*-------------------------------------------------------------------------------
.SUBCKT cml_buf_x1
+ A A_N Z Z_N VBN VDD VSS

xMT
+ TAIL VBN VSS VSS
+ sg13_lv_nmos
+ w='1.4u' l='0.5u' ng='2' m='1'
