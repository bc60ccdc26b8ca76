# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvbuf_4 0 0 ;
  SIZE 5.76 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.6650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.065 0.85 2.325 ;
        RECT 0.62 2.325 0.82 5.755 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.7740 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.54 0.915 2.74 2.815 ;
        RECT 4.46 0.915 4.66 5.625 ;
        RECT 2.54 2.815 4.46 3.015 ;
        RECT 2.54 3.015 2.74 5.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 3.325 0.34 6.085 ;
        RECT 1.58 3.325 1.78 6.085 ;
        RECT 3.5 3.325 3.7 6.085 ;
        RECT 5.42 3.325 5.62 6.085 ;
        RECT 0 6.085 5.76 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 5.76 0.635 ;
        RECT 0.14 0.635 0.34 1.855 ;
        RECT 1.58 0.635 1.78 1.855 ;
        RECT 3.5 0.635 3.7 1.855 ;
        RECT 5.42 0.635 5.62 1.855 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.1 0.915 1.3 2.095 ;
      RECT 2.03 2.065 2.29 2.325 ;
      RECT 1.1 2.095 2.03 2.295 ;
      RECT 1.1 2.295 1.3 5.625 ;
  END
END hvbuf_4

END LIBRARY
