VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN divider ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 4 ;
    - near hvinv_1 + PLACED ( 5760 0 ) N ;
    - middle hvinv_1 + PLACED ( 12960 0 ) N ;
    - under hvinv_1 + PLACED ( 18720 0 ) N ;
    - far hvinv_1 + PLACED ( 35520 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 770 + SHAPE STRIPE ( 4800 0 ) ( 4800 6720 )
      NEW Metal4 770 + SHAPE STRIPE ( 19200 0 ) ( 19200 6720 )
      NEW Metal4 770 + SHAPE STRIPE ( 33600 0 ) ( 33600 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 770 + SHAPE STRIPE ( 9600 0 ) ( 9600 6720 )
      NEW Metal4 770 + SHAPE STRIPE ( 28800 0 ) ( 28800 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 ) ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
