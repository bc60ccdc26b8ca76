VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN order ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - left hvinv_1 + PLACED ( 8160 0 ) N ;
    - right hvinv_1 + PLACED ( 22560 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 4800 0 ) ( 4800 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 19200 0 ) ( 19200 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 33600 0 ) ( 33600 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 12000 0 ) ( 12000 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 26400 0 ) ( 26400 6720 )
      NEW Metal1 2940 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 ) ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
