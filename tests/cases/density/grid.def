VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN nokit_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
ROW row0 ufrez_cml 0 0 N DO 83 BY 1 STEP 480 0 ;
VIAS 2 ;
    - via1_2_2400_2520_5_5_480_480 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 205 5 50  + ROWCOL 5 5  ;
    - via4_5_2400_6000_12_5_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 145 50 50 265  + ROWCOL 12 5  ;
END VIAS
COMPONENTS 1 ;
    - x1 cml_latch + FIRM ( 0 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 2520 + SHAPE FOLLOWPIN ( 0 30240 ) ( 40000 30240 )
      NEW Metal4 2000 + SHAPE STRIPE ( 2000 0 ) ( 2000 40000 )
      NEW Metal4 2000 + SHAPE STRIPE ( 30000 0 ) ( * 40000 )
      NEW Metal1 0 + SHAPE STRIPE ( 2000 30240 ) via1_2_2400_2520_5_5_480_480
      NEW Metal1 0 + SHAPE STRIPE ( 30000 30240 ) via1_2_2400_2520_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 2000 20000 ) via4_5_2400_6000_12_5_480_480 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 2520 + SHAPE FOLLOWPIN ( 0 0 ) ( 40000 0 )
      NEW Metal4 2000 + SHAPE STRIPE ( 10000 0 ) ( 10000 40000 )
      NEW Metal1 0 + SHAPE STRIPE ( 10000 0 ) via1_2_2400_2520_5_5_480_480 ;
END SPECIALNETS
END DESIGN
