* divider rate list split over two loops
*-------------------------------------------------------------------------------
* rates_two_loops.sp  two foreach rate loops
*-------------------------------------------------------------------------------

.control
foreach rate 1.0e9 1.28e9
end
foreach rate 2.0e9 2.56e9
end
.endc

.end
