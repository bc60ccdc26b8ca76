VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shared ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 13440 ) ;

ROW ROW_0 hvsite 0 0 N DO 80 BY 1 STEP 480 0 ;
ROW ROW_1 hvsite 0 6720 FS DO 80 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
    - lower hvinv_1 + PLACED ( 4800 0 ) N ;
    - upper hvinv_1 + PLACED ( 12000 6720 ) FS ;
END COMPONENTS

SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 24000 0 ) ( 24000 13440 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 6720 ) ( 38400 6720 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 4310 + SHAPE STRIPE ( 33600 0 ) ( 33600 13440 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 13440 ) ( 38400 13440 )
      NEW Metal1 1470 + SHAPE FOLLOWPIN ( 0 0 ) ( 38400 0 ) ;
END SPECIALNETS

NETS 0 ;
END NETS

END DESIGN
