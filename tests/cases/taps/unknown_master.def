VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unknown_master ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 2 ;
    - tap hvtap + FIXED ( 0 0 ) N ;
    - cell hvinv_9 + PLACED ( 2400 0 ) N ;
END COMPONENTS

END DESIGN
