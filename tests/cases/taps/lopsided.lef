VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lopsided
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 6.72 ;
  SYMMETRY X Y ;
  SITE hvsite ;
END lopsided

END LIBRARY
