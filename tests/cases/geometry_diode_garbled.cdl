* crenel test case (tests/test_geometry.py, crenel/geometry.py cdl_diodes): DG's a on its continuation line is garbled; must fail at line 3.
.SUBCKT geometry_diode_garbled pad iovss
DG iovss pad dantenna w=0.78u l=0.78u
+ a=608..4f p=3.12u m=1
.ENDS geometry_diode_garbled
