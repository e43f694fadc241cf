# crenel test case (tests/test_route.py, crenel/route.py read_cells): core-side pins o (OUTPUT) and i (INPUT), a bond-pad pin and a supply pin that are not core-side, and a CORE macro that is no ring cell.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_pins
  CLASS PAD INOUT ;
  ORIGIN 0.000 0.000 ;
  FOREIGN case_pins 0.000 0.000 ;
  SIZE 4.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.800 178.000 1.100 180.000 ;
      LAYER Metal3 ;
        RECT 0.700 179.710 1.200 180.000 ;
    END
  END o
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 4.000 3.000 ;
    END
  END pad
  PIN i
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.800 170.000 3.100 180.000 ;
    END
  END i
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 4.000 178.000 ;
    END
  END vdd
END case_pins

MACRO case_core
  CLASS CORE ;
  SIZE 0.480 BY 3.780 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 3.000 0.300 3.500 ;
    END
  END a
END case_core

END LIBRARY
