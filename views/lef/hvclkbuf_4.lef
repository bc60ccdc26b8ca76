# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvclkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvclkbuf_4 0 0 ;
  SIZE 5.76 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.5975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.045 0.85 2.305 ;
        RECT 0.625 2.305 0.815 5.755 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.6720 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.545 0.965 2.735 2.855 ;
        RECT 4.465 0.965 4.655 5.625 ;
        RECT 2.545 2.855 4.465 3.015 ;
        RECT 2.545 3.015 2.735 5.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.145 3.325 0.335 5.985 ;
        RECT 1.585 3.325 1.775 5.985 ;
        RECT 3.505 3.325 3.695 5.985 ;
        RECT 5.425 3.325 5.615 5.985 ;
        RECT 0 5.985 5.76 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 5.76 0.735 ;
        RECT 0.145 0.735 0.335 1.76 ;
        RECT 1.585 0.735 1.775 1.905 ;
        RECT 3.505 0.735 3.695 1.905 ;
        RECT 5.425 0.735 5.615 1.905 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.105 1.16 1.295 2.095 ;
      RECT 2.03 2.045 2.29 2.305 ;
      RECT 1.105 2.095 2.03 2.255 ;
      RECT 1.105 2.255 1.295 5.625 ;
  END
END hvclkbuf_4

END LIBRARY
