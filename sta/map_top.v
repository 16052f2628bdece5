// Small design for the mapping check: inversions, a double inversion and pass-throughs
module map_top (a, b, c, y_inv, y_buf, y_chain, y_pass);
  input a, b, c;
  output y_inv, y_buf, y_chain, y_pass;

  assign y_inv = ~a;
  assign y_buf = ~(~b);
  assign y_chain = ~(~(~c));
  assign y_pass = a;
endmodule
