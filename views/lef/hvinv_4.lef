# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvinv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvinv_4 0 0 ;
  SIZE 4.32 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.6600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.065 0.85 2.325 ;
        RECT 0.62 2.325 0.82 5.755 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.7740 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.1 0.915 1.3 2.815 ;
        RECT 3.02 0.915 3.22 5.625 ;
        RECT 1.1 2.815 3.02 3.015 ;
        RECT 1.1 3.015 1.3 5.625 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 3.325 0.34 6.085 ;
        RECT 2.06 3.325 2.26 6.085 ;
        RECT 3.98 3.325 4.18 6.085 ;
        RECT 0 6.085 4.32 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 4.32 0.635 ;
        RECT 0.14 0.635 0.34 1.855 ;
        RECT 2.06 0.635 2.26 1.855 ;
        RECT 3.98 0.635 4.18 1.855 ;
    END
  END VSS
END hvinv_4

END LIBRARY
