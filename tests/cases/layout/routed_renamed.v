// n1 renamed, same pins
module small (a, b, y, z);
  input a;
  input b;
  output y;
  output z;
  wire net7;
  wire n2;
  wire hi;

  sg13g2_inv_4 u_inv (.A(a), .Y(net7));
  sg13g2_tiehi u_tie (.L_HI(hi));
  sg13g2_nand3_1 u_nand (.A(net7), .B(b), .C(hi), .Y(n2));
  sg13g2_buf_8 u_buf (.A(n2), .X(y));
  sg13g2_inv_4 u_load (.A(net7), .Y(z));
  /* spare load, its output left open */
  sg13g2_xor2_1 u_spare (.A(n2), .B(hi));
endmodule
