* divider rate list, falling
*-------------------------------------------------------------------------------
* rates_down.sp       four clock rates, falling
*-------------------------------------------------------------------------------

.control
foreach rate 2.56e9 2.0e9 1.28e9 1.0e9
end
.endc

.end
