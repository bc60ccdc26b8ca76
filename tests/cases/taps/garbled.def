VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 2 ;
    - tap hvtap + FIXED ( 0 0 ) N ;
    - cell hvinv_1 + PLACED ( 2400 ) N ;
END COMPONENTS

END DESIGN
