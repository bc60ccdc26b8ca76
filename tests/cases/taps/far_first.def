VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN far_first ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 3 ;
    - far hvinv_4 + PLACED ( 28800 0 ) N ;
    - near hvinv_1 + PLACED ( 24000 0 ) N ;
    - tap hvtap + FIXED ( 0 0 ) N ;
END COMPONENTS

END DESIGN
