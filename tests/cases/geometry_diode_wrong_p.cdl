* crenel test case (tests/test_geometry.py, crenel/geometry.py problems): DP's p is 0.01 um too long; must be reported at line 4 and D1 not.
.SUBCKT geometry_diode_wrong_p pad iovdd iovss
D1 iovss pad dantenna w=780.00n l=780.00n a=608.400f p=3.12u m=1
DP pad iovdd dpantenna w=1.26u l=27.78u a=35.0028p p=58.09u m=1
.ENDS geometry_diode_wrong_p
