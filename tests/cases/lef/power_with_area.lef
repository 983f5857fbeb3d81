# Power pin VDD carries an ANTENNADIFFAREA: fails (a test input: build/lef/INV_X1.lef as ebret build wrote it, cut down and renamed INV_T)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_T
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_T 0 0 ;
  SIZE 1.92 BY 6.3 ;
  SYMMETRY X Y ;
  SITE ebret_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 2.86 0.8 3.02 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.115 1.3 4.765 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    ANTENNADIFFAREA 1.2 ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.965 1.92 6.635 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.335 1.92 0.335 ;
    END
  END VSS
END INV_T
END LIBRARY
