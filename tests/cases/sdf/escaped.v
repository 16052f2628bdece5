// Escaped instance and port names beside a bus for the SDF and Tcl views
module escaped (in, \out[1] , q);
  input in;
  output \out[1] ;
  output [1:0] q;

  sg13g2_buf_8 \u[0]  (.A(in), .X(\out[1] ));
  sg13g2_inv_4 \a/b  (.A(in), .Y(q[0]));
  sg13g2_inv_4 \x.y  (.A(in), .Y(q[1]));
endmodule
