VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_specialnets ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 3 ;
    - tap hvtap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - load hvinv_1 + PLACED ( 9600 0 ) N ;
    - fill hvfill_1 + SOURCE DIST + PLACED ( 11040 0 ) N ;
END COMPONENTS

NETS 0 ;
END NETS

END DESIGN
