VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tinybench ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 12000 ) ;
ROW ROW_0 CoreSite 0 3780 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - u_inv sg13g2_inv_4 + PLACED ( 10080 3780 ) N ;
    - u_buf sg13g2_buf_8 + PLACED ( 20160 3780 ) FS ;
    - u_nand sg13g2_nand2_1 + PLACED ( 30240 3780 ) N ;
    - u_tie sg13g2_tielo + SOURCE DIST + FIXED ( 34560 3780 ) FN ;
END COMPONENTS
PINS 3 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - in0 + NET in0 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -150 -300 ) ( 150 300 )
        + FIXED ( 150 5000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 3 ;
    - in0 ( PIN in0 ) ( u_inv A ) + USE SIGNAL
      + ROUTED Metal3 ( 150 5000 0 ) ( 10500 * )
      NEW Metal2 ( 10500 5000 ) ( * 4500 ) ;
    - n1 ( u_inv Y ) ( u_buf A ) ( u_nand A ) + USE SIGNAL
      + ROUTED Metal2 ( 11250 4500 ) ( 30500 * ) ;
    - n2 ( u_tie L_LO ) ( u_nand B ) + USE SIGNAL
      + ROUTED Metal1 ( 31500 5000 ) ( 35000 * ) ;
END NETS
END DESIGN
