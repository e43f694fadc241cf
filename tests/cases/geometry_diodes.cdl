* crenel test case (tests/test_geometry.py, crenel/geometry.py cdl_diodes): one dantenna over a continuation line among other elements; D1 agrees.
.SUBCKT geometry_diodes pad iovdd iovss
* protection
D1 iovss pad dantenna w=1.26u l=27.78u
+ a=35.0028p p=58.08u m=2
MN1 pad gate iovss iovss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
R0 gate iovss iovss rppd w=0.5u l=16u b=0 m=1
Q1 iovss iovss va pnpMPA a=1.4p p=5.4u ac=7.524p pc=11.16u m=1
XD2 iovss pad iovdd / sg13g2_DCNDiode
.ENDS geometry_diodes
