VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN just_outside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;

COMPONENTS 2 ;
    - tap hvtap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - far hvinv_1
      + SOURCE NETLIST
      + PLACED ( 19525 0 ) N ;
END COMPONENTS

END DESIGN
