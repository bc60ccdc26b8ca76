# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hvbuf_8 0 0 ;
  SIZE 10.08 BY 6.72 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 7.5480 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.025 0.915 3.215 2.855 ;
        RECT 4.945 0.915 5.135 2.855 ;
        RECT 6.865 0.915 7.055 2.855 ;
        RECT 8.785 0.915 8.975 5.625 ;
        RECT 3.025 2.855 8.785 3.015 ;
        RECT 3.025 3.015 3.215 5.625 ;
        RECT 4.945 3.015 5.135 5.625 ;
        RECT 6.865 3.015 7.055 5.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.145 3.325 0.335 5.985 ;
        RECT 2.065 3.325 2.255 5.985 ;
        RECT 3.985 3.325 4.175 5.985 ;
        RECT 5.905 3.325 6.095 5.985 ;
        RECT 7.825 3.325 8.015 5.985 ;
        RECT 9.745 3.325 9.935 5.985 ;
        RECT 0 5.985 10.08 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 10.08 0.735 ;
        RECT 0.145 0.735 0.335 1.855 ;
        RECT 2.065 0.735 2.255 1.855 ;
        RECT 3.985 0.735 4.175 1.855 ;
        RECT 5.905 0.735 6.095 1.855 ;
        RECT 7.825 0.735 8.015 1.855 ;
        RECT 9.745 0.735 9.935 1.855 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.915 1.295 2.095 ;
      RECT 2.51 2.045 2.77 2.305 ;
      RECT 1.105 2.095 2.51 2.255 ;
      RECT 1.105 2.255 1.295 5.625 ;
  END
END hvbuf_8

END LIBRARY
