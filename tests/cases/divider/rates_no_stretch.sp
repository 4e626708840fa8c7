* divider rate list without the stretch rate
*-------------------------------------------------------------------------------
* rates_no_stretch.sp no 2.56 GHz
*-------------------------------------------------------------------------------

.control
foreach rate 1.0e9 1.28e9 2.0e9
end
.endc

.end
