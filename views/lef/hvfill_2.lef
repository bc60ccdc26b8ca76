# LEF written by `python -m andrive.build`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hvfill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN hvfill_2 0 0 ;
  SIZE 0.96 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.985 0.96 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.96 0.735 ;
    END
  END VSS
END hvfill_2

END LIBRARY
