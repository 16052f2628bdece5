// Mapping design for werom check yosys: one output for each function of the driver library
module six_cells (a, b, c, d, s, y_inv, y_buf, y_nand3, y_a21oi, y_mux2, y_xor2);
  input a, b, c, d, s;
  output y_inv, y_buf, y_nand3, y_a21oi, y_mux2, y_xor2;

  assign y_inv = ~a;
  assign y_nand3 = ~(a & b & c);
  assign y_a21oi = ~((a & b) | c);
  assign y_mux2 = s ? d : c;
  assign y_xor2 = b ^ d;

  // ABC never places a buffer, so y_buf is a feed-through that insbuf fills with the library's buffer
  assign y_buf = d;
endmodule
