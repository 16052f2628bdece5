// u_inv resized
module small (a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire n1;
  wire n2;
  wire hi;

  sg13g2_inv_2 u_inv (.A(a), .Y(n1));
  sg13g2_tiehi u_tie (.L_HI(hi));
  sg13g2_nand3_1 u_nand (.A(n1), .B(b), .C(hi), .Y(n2));
  sg13g2_buf_8 u_buf (.A(n2), .X(y));
  sg13g2_inv_4 u_load (.A(n1), .Y(z));
  /* spare load, its output left open */
  sg13g2_xor2_1 u_spare (.A(n2), .B(hi));
endmodule
