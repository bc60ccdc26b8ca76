VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN both_ends ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 3 ;
    - left hvtap + FIXED ( 0 0 ) N ;
    - middle hvinv_1 + PLACED ( 19920 0 ) N ;
    - right hvtap + FIXED ( 40320 0 ) N ;
END COMPONENTS

END DESIGN
