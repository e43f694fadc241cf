* crenel test case (tests/test_geometry.py, crenel/geometry.py problems): DA has no a; must be reported at line 3.
.SUBCKT geometry_diode_no_a pad iovss
DA iovss pad dantenna w=0.78u l=0.78u p=3.12u m=1
.ENDS geometry_diode_no_a
