module tinybench (in0);
 input in0;

 wire n1;
 wire n2;

 sg13g2_inv_4 u_inv (.A(in0),
    .Y(n1));
 sg13g2_buf_8 u_buf (.A(n1),
    .X());
 sg13g2_nand2_1 u_nand (.A(n1),
    .B(n2),
    .Y());
 sg13g2_tielo u_tie (.L_LO(n2));
endmodule
