// Rows placement run: a four-stage shift register per bit, an at_mux4_2 per bit, then at_mux2i_1 and at_einvp_1
module rows (
  input clk,
  input [7:0] din,
  input [1:0] sel,
  input pick,
  input en,
  output [7:0] dout,
  output [3:0] zout
);
  wire s0, s1, pick_b, en_b;
  wire d0, q0_0, q0_1, q0_2, q0_3, m0, mn0;
  wire d1, q1_0, q1_1, q1_2, q1_3, m1, mn1;
  wire d2, q2_0, q2_1, q2_2, q2_3, m2, mn2;
  wire d3, q3_0, q3_1, q3_2, q3_3, m3, mn3;
  wire d4, q4_0, q4_1, q4_2, q4_3, m4, mn4;
  wire d5, q5_0, q5_1, q5_2, q5_3, m5, mn5;
  wire d6, q6_0, q6_1, q6_2, q6_3, m6, mn6;
  wire d7, q7_0, q7_1, q7_2, q7_3, m7, mn7;
  wire y0, y1, y2, y3;

  sky130_fd_sc_hd__buf_2 sel0_buf (.A(sel[0]), .X(s0));
  sky130_fd_sc_hd__buf_2 sel1_buf (.A(sel[1]), .X(s1));
  sky130_fd_sc_hd__buf_2 pick_buf (.A(pick), .X(pick_b));
  sky130_fd_sc_hd__buf_2 en_buf (.A(en), .X(en_b));

  sky130_fd_sc_hd__buf_2 din0_buf (.A(din[0]), .X(d0));
  sky130_fd_sc_hd__dfxtp_1 stage0_0 (.CLK(clk), .D(d0), .Q(q0_0));
  sky130_fd_sc_hd__dfxtp_1 stage0_1 (.CLK(clk), .D(q0_0), .Q(q0_1));
  sky130_fd_sc_hd__dfxtp_1 stage0_2 (.CLK(clk), .D(q0_1), .Q(q0_2));
  sky130_fd_sc_hd__dfxtp_1 stage0_3 (.CLK(clk), .D(q0_2), .Q(q0_3));
  at_mux4_2 mux0 (.A0(q0_0), .A1(q0_1), .A2(q0_2), .A3(q0_3), .S0(s0), .S1(s1), .X(m0));
  sky130_fd_sc_hd__inv_2 out0_inv (.A(m0), .Y(mn0));
  sky130_fd_sc_hd__nand2_1 out0_nand (.A(mn0), .B(q0_3), .Y(dout[0]));

  sky130_fd_sc_hd__buf_2 din1_buf (.A(din[1]), .X(d1));
  sky130_fd_sc_hd__dfxtp_1 stage1_0 (.CLK(clk), .D(d1), .Q(q1_0));
  sky130_fd_sc_hd__dfxtp_1 stage1_1 (.CLK(clk), .D(q1_0), .Q(q1_1));
  sky130_fd_sc_hd__dfxtp_1 stage1_2 (.CLK(clk), .D(q1_1), .Q(q1_2));
  sky130_fd_sc_hd__dfxtp_1 stage1_3 (.CLK(clk), .D(q1_2), .Q(q1_3));
  at_mux4_2 mux1 (.A0(q1_0), .A1(q1_1), .A2(q1_2), .A3(q1_3), .S0(s0), .S1(s1), .X(m1));
  sky130_fd_sc_hd__inv_2 out1_inv (.A(m1), .Y(mn1));
  sky130_fd_sc_hd__nand2_1 out1_nand (.A(mn1), .B(q1_3), .Y(dout[1]));

  sky130_fd_sc_hd__buf_2 din2_buf (.A(din[2]), .X(d2));
  sky130_fd_sc_hd__dfxtp_1 stage2_0 (.CLK(clk), .D(d2), .Q(q2_0));
  sky130_fd_sc_hd__dfxtp_1 stage2_1 (.CLK(clk), .D(q2_0), .Q(q2_1));
  sky130_fd_sc_hd__dfxtp_1 stage2_2 (.CLK(clk), .D(q2_1), .Q(q2_2));
  sky130_fd_sc_hd__dfxtp_1 stage2_3 (.CLK(clk), .D(q2_2), .Q(q2_3));
  at_mux4_2 mux2 (.A0(q2_0), .A1(q2_1), .A2(q2_2), .A3(q2_3), .S0(s0), .S1(s1), .X(m2));
  sky130_fd_sc_hd__inv_2 out2_inv (.A(m2), .Y(mn2));
  sky130_fd_sc_hd__nand2_1 out2_nand (.A(mn2), .B(q2_3), .Y(dout[2]));

  sky130_fd_sc_hd__buf_2 din3_buf (.A(din[3]), .X(d3));
  sky130_fd_sc_hd__dfxtp_1 stage3_0 (.CLK(clk), .D(d3), .Q(q3_0));
  sky130_fd_sc_hd__dfxtp_1 stage3_1 (.CLK(clk), .D(q3_0), .Q(q3_1));
  sky130_fd_sc_hd__dfxtp_1 stage3_2 (.CLK(clk), .D(q3_1), .Q(q3_2));
  sky130_fd_sc_hd__dfxtp_1 stage3_3 (.CLK(clk), .D(q3_2), .Q(q3_3));
  at_mux4_2 mux3 (.A0(q3_0), .A1(q3_1), .A2(q3_2), .A3(q3_3), .S0(s0), .S1(s1), .X(m3));
  sky130_fd_sc_hd__inv_2 out3_inv (.A(m3), .Y(mn3));
  sky130_fd_sc_hd__nand2_1 out3_nand (.A(mn3), .B(q3_3), .Y(dout[3]));

  sky130_fd_sc_hd__buf_2 din4_buf (.A(din[4]), .X(d4));
  sky130_fd_sc_hd__dfxtp_1 stage4_0 (.CLK(clk), .D(d4), .Q(q4_0));
  sky130_fd_sc_hd__dfxtp_1 stage4_1 (.CLK(clk), .D(q4_0), .Q(q4_1));
  sky130_fd_sc_hd__dfxtp_1 stage4_2 (.CLK(clk), .D(q4_1), .Q(q4_2));
  sky130_fd_sc_hd__dfxtp_1 stage4_3 (.CLK(clk), .D(q4_2), .Q(q4_3));
  at_mux4_2 mux4 (.A0(q4_0), .A1(q4_1), .A2(q4_2), .A3(q4_3), .S0(s0), .S1(s1), .X(m4));
  sky130_fd_sc_hd__inv_2 out4_inv (.A(m4), .Y(mn4));
  sky130_fd_sc_hd__nand2_1 out4_nand (.A(mn4), .B(q4_3), .Y(dout[4]));

  sky130_fd_sc_hd__buf_2 din5_buf (.A(din[5]), .X(d5));
  sky130_fd_sc_hd__dfxtp_1 stage5_0 (.CLK(clk), .D(d5), .Q(q5_0));
  sky130_fd_sc_hd__dfxtp_1 stage5_1 (.CLK(clk), .D(q5_0), .Q(q5_1));
  sky130_fd_sc_hd__dfxtp_1 stage5_2 (.CLK(clk), .D(q5_1), .Q(q5_2));
  sky130_fd_sc_hd__dfxtp_1 stage5_3 (.CLK(clk), .D(q5_2), .Q(q5_3));
  at_mux4_2 mux5 (.A0(q5_0), .A1(q5_1), .A2(q5_2), .A3(q5_3), .S0(s0), .S1(s1), .X(m5));
  sky130_fd_sc_hd__inv_2 out5_inv (.A(m5), .Y(mn5));
  sky130_fd_sc_hd__nand2_1 out5_nand (.A(mn5), .B(q5_3), .Y(dout[5]));

  sky130_fd_sc_hd__buf_2 din6_buf (.A(din[6]), .X(d6));
  sky130_fd_sc_hd__dfxtp_1 stage6_0 (.CLK(clk), .D(d6), .Q(q6_0));
  sky130_fd_sc_hd__dfxtp_1 stage6_1 (.CLK(clk), .D(q6_0), .Q(q6_1));
  sky130_fd_sc_hd__dfxtp_1 stage6_2 (.CLK(clk), .D(q6_1), .Q(q6_2));
  sky130_fd_sc_hd__dfxtp_1 stage6_3 (.CLK(clk), .D(q6_2), .Q(q6_3));
  at_mux4_2 mux6 (.A0(q6_0), .A1(q6_1), .A2(q6_2), .A3(q6_3), .S0(s0), .S1(s1), .X(m6));
  sky130_fd_sc_hd__inv_2 out6_inv (.A(m6), .Y(mn6));
  sky130_fd_sc_hd__nand2_1 out6_nand (.A(mn6), .B(q6_3), .Y(dout[6]));

  sky130_fd_sc_hd__buf_2 din7_buf (.A(din[7]), .X(d7));
  sky130_fd_sc_hd__dfxtp_1 stage7_0 (.CLK(clk), .D(d7), .Q(q7_0));
  sky130_fd_sc_hd__dfxtp_1 stage7_1 (.CLK(clk), .D(q7_0), .Q(q7_1));
  sky130_fd_sc_hd__dfxtp_1 stage7_2 (.CLK(clk), .D(q7_1), .Q(q7_2));
  sky130_fd_sc_hd__dfxtp_1 stage7_3 (.CLK(clk), .D(q7_2), .Q(q7_3));
  at_mux4_2 mux7 (.A0(q7_0), .A1(q7_1), .A2(q7_2), .A3(q7_3), .S0(s0), .S1(s1), .X(m7));
  sky130_fd_sc_hd__inv_2 out7_inv (.A(m7), .Y(mn7));
  sky130_fd_sc_hd__nand2_1 out7_nand (.A(mn7), .B(q7_3), .Y(dout[7]));

  at_mux2i_1 pair0 (.A0(m0), .A1(m1), .S(pick_b), .Y(y0));
  at_einvp_1 drive0 (.A(y0), .TE(en_b), .Z(zout[0]));

  at_mux2i_1 pair1 (.A0(m2), .A1(m3), .S(pick_b), .Y(y1));
  at_einvp_1 drive1 (.A(y1), .TE(en_b), .Z(zout[1]));

  at_mux2i_1 pair2 (.A0(m4), .A1(m5), .S(pick_b), .Y(y2));
  at_einvp_1 drive2 (.A(y2), .TE(en_b), .Z(zout[2]));

  at_mux2i_1 pair3 (.A0(m6), .A1(m7), .S(pick_b), .Y(y3));
  at_einvp_1 drive3 (.A(y3), .TE(en_b), .Z(zout[3]));
endmodule
