* divider rate list with a word that is no rate
*-------------------------------------------------------------------------------
* rates_garbled.sp    a rate that is no number
*-------------------------------------------------------------------------------

.control
foreach rate 1.0e9 1.28e9 fast 2.56e9
end
.endc

.end
