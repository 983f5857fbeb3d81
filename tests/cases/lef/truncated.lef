# The file ends inside PIN Y: the check cannot read it (a test input: build/lef/INV_X1.lef as ebret build wrote it, cut down and renamed INV_T)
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
