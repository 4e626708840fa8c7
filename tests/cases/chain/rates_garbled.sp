* chain rate list with a word that is no rate
.control
foreach rate 1.0e9 1.28e9 fast 2.56e9
end
.endc
.end
