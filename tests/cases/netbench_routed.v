module netbench (in0,
    in1,
    in2,
    in3,
    in4,
    out0,
    out1,
    out2,
    out3,
    out4);
 input in0;
 input in1;
 input in2;
 input in3;
 input in4;
 output out0;
 output out1;
 output out2;
 output out3;
 output out4;

 wire c0_aoi_tiehi_net;
 wire c0_aoi_tielo_net;
 wire c0_f1_xor_tielo_net;
 wire c0_f2_aoi_tiehi_net;
 wire c0_f2_aoi_tielo_net;
 wire c0_mux_tielo_net;
 wire c0_n1;
 wire c0_n2;
 wire c0_n3;
 wire c0_n4;
 wire c0_n5;
 wire c0_nand_tiehi_net;
 wire c0_xor_tielo_net;
 wire c1_aoi_tielo_net;
 wire c1_f1_nand_tiehi_net;
 wire c1_f2_aoi_tielo_net;
 wire c1_f3_mux_tiehi_net;
 wire c1_f3_mux_tielo_net;
 wire c1_f6_xor_tielo_net;
 wire c1_f7_nand_tiehi_net;
 wire c1_mux_tiehi_net;
 wire c1_mux_tielo_net;
 wire c1_n1;
 wire c1_n2;
 wire c1_n3;
 wire c1_n4;
 wire c1_n5;
 wire c1_nand_tiehi_net;
 wire c1_xor_tiehi_net;
 wire c2_aoi_tiehi_net;
 wire c2_aoi_tielo_net;
 wire c2_f1_mux_tiehi_net;
 wire c2_f1_mux_tielo_net;
 wire c2_f2_nand_tiehi_net;
 wire c2_f4_xor_tiehi_net;
 wire c2_mux_tiehi_net;
 wire c2_mux_tielo_net;
 wire c2_n1;
 wire c2_n2;
 wire c2_n3;
 wire c2_n4;
 wire c2_n5;
 wire c2_nand_tiehi_net;
 wire c2_xor_tiehi_net;
 wire c3_aoi_tiehi_net;
 wire c3_aoi_tielo_net;
 wire c3_f1_aoi_tiehi_net;
 wire c3_f1_aoi_tielo_net;
 wire c3_f2_mux_tiehi_net;
 wire c3_f2_mux_tielo_net;
 wire c3_f4_nand_tiehi_net;
 wire c3_mux_tielo_net;
 wire c3_n1;
 wire c3_n2;
 wire c3_n3;
 wire c3_n4;
 wire c3_n5;
 wire c3_nand_tiehi_net;
 wire c3_xor_tielo_net;
 wire c4_aoi_tielo_net;
 wire c4_f1_aoi_tielo_net;
 wire c4_mux_tiehi_net;
 wire c4_mux_tielo_net;
 wire c4_n1;
 wire c4_n2;
 wire c4_n3;
 wire c4_n4;
 wire c4_n5;
 wire c4_nand_tiehi_net;
 wire c4_xor_tielo_net;

 sg13g2_a21oi_1 c0_aoi (.A1(c0_n2),
    .A2(c0_aoi_tiehi_net),
    .Y(c0_n3),
    .B1(c0_aoi_tielo_net));
 sg13g2_tiehi c0_aoi_tiehi (.L_HI(c0_aoi_tiehi_net));
 sg13g2_tielo c0_aoi_tielo (.L_LO(c0_aoi_tielo_net));
 sg13g2_buf_8 c0_buf (.A(c0_n5),
    .X(out0));
 sg13g2_xor2_1 c0_f1_xor (.B(c0_f1_xor_tielo_net),
    .A(c0_n1));
 sg13g2_tielo c0_f1_xor_tielo (.L_LO(c0_f1_xor_tielo_net));
 sg13g2_a21oi_1 c0_f2_aoi (.A1(c0_n1),
    .A2(c0_f2_aoi_tiehi_net),
    .B1(c0_f2_aoi_tielo_net));
 sg13g2_tiehi c0_f2_aoi_tiehi (.L_HI(c0_f2_aoi_tiehi_net));
 sg13g2_tielo c0_f2_aoi_tielo (.L_LO(c0_f2_aoi_tielo_net));
 sg13g2_inv_4 c0_inv (.A(in0),
    .Y(c0_n1));
 sg13g2_mux2_1 c0_mux (.A0(c0_n3),
    .A1(c0_mux_tielo_net),
    .S(c0_mux_tielo_net),
    .X(c0_n4));
 sg13g2_tielo c0_mux_tielo (.L_LO(c0_mux_tielo_net));
 sg13g2_nand3_1 c0_nand (.B(c0_nand_tiehi_net),
    .C(c0_nand_tiehi_net),
    .A(c0_n1),
    .Y(c0_n2));
 sg13g2_tiehi c0_nand_tiehi (.L_HI(c0_nand_tiehi_net));
 sg13g2_xor2_1 c0_xor (.B(c0_xor_tielo_net),
    .A(c0_n4),
    .X(c0_n5));
 sg13g2_tielo c0_xor_tielo (.L_LO(c0_xor_tielo_net));
 sg13g2_a21oi_1 c1_aoi (.A1(c1_aoi_tielo_net),
    .A2(c1_aoi_tielo_net),
    .Y(c1_n4),
    .B1(c1_n3));
 sg13g2_tielo c1_aoi_tielo (.L_LO(c1_aoi_tielo_net));
 sg13g2_buf_8 c1_buf (.A(in1),
    .X(c1_n1));
 sg13g2_nand3_1 c1_f1_nand (.B(c1_n1),
    .C(c1_f1_nand_tiehi_net),
    .A(c1_f1_nand_tiehi_net));
 sg13g2_tiehi c1_f1_nand_tiehi (.L_HI(c1_f1_nand_tiehi_net));
 sg13g2_a21oi_1 c1_f2_aoi (.A1(c1_f2_aoi_tielo_net),
    .A2(c1_f2_aoi_tielo_net),
    .B1(c1_n1));
 sg13g2_tielo c1_f2_aoi_tielo (.L_LO(c1_f2_aoi_tielo_net));
 sg13g2_mux2_1 c1_f3_mux (.A0(c1_f3_mux_tielo_net),
    .A1(c1_n1),
    .S(c1_f3_mux_tiehi_net));
 sg13g2_tiehi c1_f3_mux_tiehi (.L_HI(c1_f3_mux_tiehi_net));
 sg13g2_tielo c1_f3_mux_tielo (.L_LO(c1_f3_mux_tielo_net));
 sg13g2_inv_4 c1_f4_inv (.A(c1_n1));
 sg13g2_buf_8 c1_f5_buf (.A(c1_n1));
 sg13g2_xor2_1 c1_f6_xor (.B(c1_f6_xor_tielo_net),
    .A(c1_n1));
 sg13g2_tielo c1_f6_xor_tielo (.L_LO(c1_f6_xor_tielo_net));
 sg13g2_nand3_1 c1_f7_nand (.B(c1_f7_nand_tiehi_net),
    .C(c1_n1),
    .A(c1_f7_nand_tiehi_net));
 sg13g2_tiehi c1_f7_nand_tiehi (.L_HI(c1_f7_nand_tiehi_net));
 sg13g2_inv_4 c1_inv (.A(c1_n5),
    .Y(out1));
 sg13g2_mux2_1 c1_mux (.A0(c1_mux_tielo_net),
    .A1(c1_mux_tiehi_net),
    .S(c1_n2),
    .X(c1_n3));
 sg13g2_tiehi c1_mux_tiehi (.L_HI(c1_mux_tiehi_net));
 sg13g2_tielo c1_mux_tielo (.L_LO(c1_mux_tielo_net));
 sg13g2_nand3_1 c1_nand (.B(c1_nand_tiehi_net),
    .C(c1_n4),
    .A(c1_nand_tiehi_net),
    .Y(c1_n5));
 sg13g2_tiehi c1_nand_tiehi (.L_HI(c1_nand_tiehi_net));
 sg13g2_xor2_1 c1_xor (.B(c1_n1),
    .A(c1_xor_tiehi_net),
    .X(c1_n2));
 sg13g2_tiehi c1_xor_tiehi (.L_HI(c1_xor_tiehi_net));
 sg13g2_a21oi_1 c2_aoi (.A1(c2_aoi_tiehi_net),
    .A2(c2_n4),
    .Y(c2_n5),
    .B1(c2_aoi_tielo_net));
 sg13g2_tiehi c2_aoi_tiehi (.L_HI(c2_aoi_tiehi_net));
 sg13g2_tielo c2_aoi_tielo (.L_LO(c2_aoi_tielo_net));
 sg13g2_buf_8 c2_buf (.A(c2_n3),
    .X(c2_n4));
 sg13g2_mux2_1 c2_f1_mux (.A0(c2_f1_mux_tielo_net),
    .A1(c2_f1_mux_tiehi_net),
    .S(c2_n2));
 sg13g2_tiehi c2_f1_mux_tiehi (.L_HI(c2_f1_mux_tiehi_net));
 sg13g2_tielo c2_f1_mux_tielo (.L_LO(c2_f1_mux_tielo_net));
 sg13g2_nand3_1 c2_f2_nand (.B(c2_f2_nand_tiehi_net),
    .C(c2_f2_nand_tiehi_net),
    .A(c2_n4));
 sg13g2_tiehi c2_f2_nand_tiehi (.L_HI(c2_f2_nand_tiehi_net));
 sg13g2_inv_4 c2_f3_inv (.A(c2_n4));
 sg13g2_xor2_1 c2_f4_xor (.B(c2_n4),
    .A(c2_f4_xor_tiehi_net));
 sg13g2_tiehi c2_f4_xor_tiehi (.L_HI(c2_f4_xor_tiehi_net));
 sg13g2_inv_4 c2_inv (.A(c2_n1),
    .Y(c2_n2));
 sg13g2_mux2_1 c2_mux (.A0(c2_mux_tielo_net),
    .A1(c2_n5),
    .S(c2_mux_tiehi_net),
    .X(out2));
 sg13g2_tiehi c2_mux_tiehi (.L_HI(c2_mux_tiehi_net));
 sg13g2_tielo c2_mux_tielo (.L_LO(c2_mux_tielo_net));
 sg13g2_nand3_1 c2_nand (.B(in2),
    .C(c2_nand_tiehi_net),
    .A(c2_nand_tiehi_net),
    .Y(c2_n1));
 sg13g2_tiehi c2_nand_tiehi (.L_HI(c2_nand_tiehi_net));
 sg13g2_xor2_1 c2_xor (.B(c2_n2),
    .A(c2_xor_tiehi_net),
    .X(c2_n3));
 sg13g2_tiehi c2_xor_tiehi (.L_HI(c2_xor_tiehi_net));
 sg13g2_a21oi_1 c3_aoi (.A1(in3),
    .A2(c3_aoi_tiehi_net),
    .Y(c3_n1),
    .B1(c3_aoi_tielo_net));
 sg13g2_tiehi c3_aoi_tiehi (.L_HI(c3_aoi_tiehi_net));
 sg13g2_tielo c3_aoi_tielo (.L_LO(c3_aoi_tielo_net));
 sg13g2_buf_8 c3_buf (.A(c3_n3),
    .X(c3_n4));
 sg13g2_a21oi_1 c3_f1_aoi (.A1(c3_n4),
    .A2(c3_f1_aoi_tiehi_net),
    .B1(c3_f1_aoi_tielo_net));
 sg13g2_tiehi c3_f1_aoi_tiehi (.L_HI(c3_f1_aoi_tiehi_net));
 sg13g2_tielo c3_f1_aoi_tielo (.L_LO(c3_f1_aoi_tielo_net));
 sg13g2_mux2_1 c3_f2_mux (.A0(c3_f2_mux_tielo_net),
    .A1(c3_f2_mux_tiehi_net),
    .S(c3_n4));
 sg13g2_tiehi c3_f2_mux_tiehi (.L_HI(c3_f2_mux_tiehi_net));
 sg13g2_tielo c3_f2_mux_tielo (.L_LO(c3_f2_mux_tielo_net));
 sg13g2_inv_4 c3_f3_inv (.A(c3_n4));
 sg13g2_nand3_1 c3_f4_nand (.B(c3_n4),
    .C(c3_f4_nand_tiehi_net),
    .A(c3_f4_nand_tiehi_net));
 sg13g2_tiehi c3_f4_nand_tiehi (.L_HI(c3_f4_nand_tiehi_net));
 sg13g2_inv_4 c3_inv (.A(c3_n2),
    .Y(c3_n3));
 sg13g2_mux2_1 c3_mux (.A0(c3_n1),
    .A1(c3_mux_tielo_net),
    .S(c3_mux_tielo_net),
    .X(c3_n2));
 sg13g2_tielo c3_mux_tielo (.L_LO(c3_mux_tielo_net));
 sg13g2_nand3_1 c3_nand (.B(c3_nand_tiehi_net),
    .C(c3_nand_tiehi_net),
    .A(c3_n5),
    .Y(out3));
 sg13g2_tiehi c3_nand_tiehi (.L_HI(c3_nand_tiehi_net));
 sg13g2_xor2_1 c3_xor (.B(c3_xor_tielo_net),
    .A(c3_n4),
    .X(c3_n5));
 sg13g2_tielo c3_xor_tielo (.L_LO(c3_xor_tielo_net));
 sg13g2_a21oi_1 c4_aoi (.A1(c4_aoi_tielo_net),
    .A2(c4_aoi_tielo_net),
    .Y(c4_n2),
    .B1(c4_n1));
 sg13g2_tielo c4_aoi_tielo (.L_LO(c4_aoi_tielo_net));
 sg13g2_buf_8 c4_buf (.A(c4_n4),
    .X(c4_n5));
 sg13g2_a21oi_1 c4_f1_aoi (.A1(c4_f1_aoi_tielo_net),
    .A2(c4_f1_aoi_tielo_net),
    .B1(c4_n5));
 sg13g2_tielo c4_f1_aoi_tielo (.L_LO(c4_f1_aoi_tielo_net));
 sg13g2_inv_4 c4_inv (.A(c4_n5),
    .Y(out4));
 sg13g2_mux2_1 c4_mux (.A0(c4_mux_tielo_net),
    .A1(c4_mux_tiehi_net),
    .S(c4_n3),
    .X(c4_n4));
 sg13g2_tiehi c4_mux_tiehi (.L_HI(c4_mux_tiehi_net));
 sg13g2_tielo c4_mux_tielo (.L_LO(c4_mux_tielo_net));
 sg13g2_nand3_1 c4_nand (.B(c4_nand_tiehi_net),
    .C(c4_n2),
    .A(c4_nand_tiehi_net),
    .Y(c4_n3));
 sg13g2_tiehi c4_nand_tiehi (.L_HI(c4_nand_tiehi_net));
 sg13g2_xor2_1 c4_xor (.B(c4_xor_tielo_net),
    .A(in4),
    .X(c4_n1));
 sg13g2_tielo c4_xor_tielo (.L_LO(c4_xor_tielo_net));
endmodule
