// sta_top with a spare tie cell that only the kit's Liberty defines
module sta_top (in, out_a, out_b);
  input in;
  output out_a, out_b;
  wire n1, n2;

  sg13g2_buf_8 buffer_in (.A(in), .X(n1));
  sg13g2_inv_4 inverter_a (.A(n1), .Y(n2));
  sg13g2_inv_4 inverter_b (.A(n2), .Y(out_a));
  sg13g2_buf_8 buffer_out (.A(n1), .X(out_b));
  sg13g2_tielo spare_low (.L_LO());
endmodule
