* chain rate list without the floor rate
.control
foreach rate 1.0e9 2.0e9 2.56e9
end
.endc
.end
