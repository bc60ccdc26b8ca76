# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvtie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvtie 0 0 ;
  SIZE 1.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4500 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.045 0.85 2.255 ;
        RECT 0.85 2.095 1.295 2.255 ;
        RECT 0.59 2.255 0.85 2.305 ;
        RECT 1.105 2.255 1.295 4.145 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4500 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.145 0.965 0.335 2.855 ;
        RECT 0.59 2.805 0.85 3.065 ;
        RECT 0.145 2.855 0.59 3.015 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.145 3.205 0.335 5.985 ;
        RECT 0 5.985 1.44 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.44 0.735 ;
        RECT 1.105 0.735 1.295 1.905 ;
    END
  END VSS
END hvtie

END LIBRARY
