# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvbuf_2 0 0 ;
  SIZE 3.84 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.6650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.045 0.85 2.305 ;
        RECT 0.625 2.305 0.815 5.755 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.8870 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.545 0.915 2.735 5.625 ;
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
        RECT 0 5.985 3.84 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 3.84 0.735 ;
        RECT 0.145 0.735 0.335 1.855 ;
        RECT 1.585 0.735 1.775 1.855 ;
        RECT 3.505 0.735 3.695 1.855 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.915 1.295 2.095 ;
      RECT 2.03 2.045 2.29 2.305 ;
      RECT 1.105 2.095 2.03 2.255 ;
      RECT 1.105 2.255 1.295 5.625 ;
  END
END hvbuf_2

END LIBRARY
