# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvinv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvinv_2 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.3300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.045 0.85 2.305 ;
        RECT 0.625 2.305 0.815 5.755 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.8870 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 0.915 1.295 5.625 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.145 3.325 0.335 5.985 ;
        RECT 2.065 3.325 2.255 5.985 ;
        RECT 0 5.985 2.4 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 2.4 0.735 ;
        RECT 0.145 0.735 0.335 1.855 ;
        RECT 2.065 0.735 2.255 1.855 ;
    END
  END VSS
END hvinv_2

END LIBRARY
