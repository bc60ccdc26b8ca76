VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN just_inside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 100 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - tap hvtap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - far hvinv_1
      + SOURCE NETLIST
      + PLACED ( 19520 0 ) N ;
END COMPONENTS

NETS 0 ;
END NETS

END DESIGN
