* divider rate list, rising
*-------------------------------------------------------------------------------
* rates_up.sp         four clock rates, rising
*-------------------------------------------------------------------------------

.control
foreach rate 1.0e9 1.28e9 2.0e9 2.56e9
end
.endc

.end
