VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_far ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 6720 ) ;

COMPONENTS 3 ;
    - tap hvtap + FIXED ( 0 0 ) N ;
    - near hvinv_1 + PLACED ( 2400 0 ) N ;
    - fill hvfill_1 + PLACED ( 100000 0 ) N ;
END COMPONENTS

END DESIGN
