VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE hvsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END hvsite

MACRO hvinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
END hvinv_1

MACRO hvtap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
END hvtap

MACRO hvfill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
END hvfill_1

END LIBRARY
