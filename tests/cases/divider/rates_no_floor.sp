* divider rate list without the floor rate
*-------------------------------------------------------------------------------
* rates_no_floor.sp   no 1.28 GHz
*-------------------------------------------------------------------------------

.control
foreach rate 1.0e9 2.0e9 2.56e9
end
.endc

.end
