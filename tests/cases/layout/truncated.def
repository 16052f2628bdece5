VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
COMPONENTS 6 ;
    - u_inv sg13g2_inv_4 + PLACED ( 2400 3780 ) N ;
    - u_tie sg13g2_tiehi + PLACED ( 5280 3780 ) N ;
    - u_nand sg13g2_nand3_1 + PLACED ( 7200 3780 ) N ;
    - u_buf sg13g2_buf_8 + PLACED ( 9600 3780 ) N ;
    - u_load sg13g2_inv_4 + PLACED ( 15840 3780 ) N ;
    - u_spare sg13g2_xor2_1 + PLACED ( 18720 3780 ) N ;
END COMPONENTS
PINS 4 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL ;
    - y + NE