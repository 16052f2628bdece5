VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
COMPONENTS 7 ;
    - u_inv sg13g2_inv_4 + PLACED ( 2400 3780 ) N ;
    - u_tie sg13g2_tiehi + PLACED ( 5280 3780 ) N ;
    - u_nand sg13g2_nand3_1 + PLACED ( 7200 3780 ) N ;
    - u_buf sg13g2_buf_8 + PLACED ( 9600 3780 ) N ;
    - u_load sg13g2_inv_4 + PLACED ( 15840 3780 ) N ;
    - u_spare sg13g2_xor2_1 + PLACED ( 18720 3780 ) N ;
    - ANTENNA_u_nand_A sg13g2_antennanp + PLACED ( 22560 3780 ) N ;
END COMPONENTS
PINS 4 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
    - z + NET z + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 7 ;
    - a ( PIN a ) ( u_inv A ) + USE SIGNAL ;
    - b ( PIN b ) ( u_nand B ) + USE SIGNAL ;
    - hi ( u_tie L_HI ) ( u_nand C ) ( u_spare B ) + USE SIGNAL ;
    - n1 ( u_inv Y ) ( u_nand A ) ( u_load A ) + USE SIGNAL ;
    - n2 ( u_nand Y ) ( u_buf A ) ( u_spare A ) + USE SIGNAL ;
    - y ( PIN y ) ( u_buf X ) + USE SIGNAL ;
    - z ( PIN z ) ( u_load Y ) + USE SIGNAL ;
END NETS
END DESIGN
