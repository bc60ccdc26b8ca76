VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN limit ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 6720 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;

COMPONENTS 3 ;
    - tap hvtap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - load hvinv_1 + PLACED ( 9600 0 ) N ;
    - fill hvfill_1 + SOURCE DIST + PLACED ( 11040 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 4800 0 ) ( 4800 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 28800 0 ) ( 28800 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 )
      NEW Metal1 0 + SHAPE STRIPE ( 4800 6720 ) via1_2_4310_1470_3_9_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 28800 6720 ) via1_2_4310_1470_3_9_480_480 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 14400 0 ) ( 14400 6720 )
      NEW Metal4 4310 + SHAPE STRIPE ( 33600 0 ) ( 33600 6720 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 )
      NEW Metal1 0 + SHAPE STRIPE ( 14400 0 ) via1_2_4310_1470_3_9_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 33600 0 ) via1_2_4310_1470_3_9_480_480 ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
