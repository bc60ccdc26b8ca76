VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN quarter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 1 ;
    - load hvinv_1 + PLACED ( 7680 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 770 + SHAPE STRIPE ( 4800 0 ) ( 4800 6720 )
      NEW Metal4 770 + SHAPE STRIPE ( 19200 0 ) ( 19200 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 770 + SHAPE STRIPE ( 1200 0 ) ( 1200 6720 )
      NEW Metal4 770 + SHAPE STRIPE ( 10800 0 ) ( 10800 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 ) ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
