VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN end ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - under hvinv_1 + PLACED ( 13680 0 ) N ;
    - beyond hvinv_1 + PLACED ( 28800 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 4800 0 ) ( 4800 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 14400 0 ) ( 14400 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 9600 0 ) ( 9600 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 19200 0 ) ( 19200 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 ) ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
