VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mirrored ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 2 ;
    - tap hvtap + FIXED ( 0 0 ) N ;
    - mirrored lopsided + PLACED ( 18000 0 ) FN ;
END COMPONENTS

END DESIGN
