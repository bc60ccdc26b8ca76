VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN other_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 13440 ) ;

COMPONENTS 3 ;
    - lower hvinv_1 + PLACED ( 960 0 ) N ;
    - tap hvtap + FIXED ( 0 6720 ) FS ;
    - upper hvinv_1 + PLACED ( 960 6720 ) FS ;
END COMPONENTS

END DESIGN
