# crenel test case (tests/test_lef.py, crenel/lef.py check): lef_ring_ok.lef with the SITE block's SIZE 1.00 BY 181.00; must fail at line 9.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 181.00 ;
END sg13g2_ioSite

MACRO case_ring
  CLASS PAD INOUT ;
  ORIGIN 0.000 0.000 ;
  FOREIGN case_ring 0.000 0.000 ;
  SIZE 2.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.800 178.000 1.200 180.000 ;
    END
  END a
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 2.000 180.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 2.000 180.000 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 2.000 178.000 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 2.000 178.000 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 2.000 178.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 2.000 178.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 8.500 2.000 132.500 ;
    LAYER Via1 ;
      RECT 0.000 0.000 2.000 180.000 ;
    LAYER Via2 ;
      RECT 0.000 0.000 2.000 180.000 ;
  END
END case_ring

END LIBRARY
