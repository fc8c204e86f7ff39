// The routed block of the yacrdl row cells: y = a ^ b ^ c on 8 bits, through two ranks of crdl_xor2_1.
module crdl_block (clk, rst_n, a, b, c, y, y_n);
  input clk, rst_n;
  input [7:0] a, b, c;
  output [7:0] y, y_n;

  // CRDL CK lags clk by a delay cell, so the capture flip-flops sample before MN1 equalises X
  wire ck;
  sg13g2_dlygate4sd3_1 ck_lag (.A(clk), .X(ck));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit_
      wire ra, ra_n, rb, rb_n, rc, rc_n;
      wire b_t, b_f, c_t, c_f, ei1;
      wire x1, x1_n, eo1, x2, x2_n, eo2;

      // INPUT REGISTERS
      sg13g2_dfrbp_1 reg_a (.CLK(clk), .D(a[i]), .RESET_B(rst_n), .Q(ra), .Q_N(ra_n));
      sg13g2_dfrbp_1 reg_b (.CLK(clk), .D(b[i]), .RESET_B(rst_n), .Q(rb), .Q_N(rb_n));
      sg13g2_dfrbp_1 reg_c (.CLK(clk), .D(c[i]), .RESET_B(rst_n), .Q(rc), .Q_N(rc_n));

      // GATE PAIRS, low while clk or ck is high
      // clk takes the rails low before the input registers change, so a new word cannot reach the
      // cells in the lead, while ck is still low; ck keeps them low until it falls at the cells
      sg13g2_nor3_1 gate_b (.A(clk), .B(ck), .C(rb_n), .Y(b_t));
      sg13g2_nor3_1 gate_b_n (.A(clk), .B(ck), .C(rb), .Y(b_f));
      sg13g2_nor3_1 gate_c (.A(clk), .B(ck), .C(rc_n), .Y(c_t));
      sg13g2_nor3_1 gate_c_n (.A(clk), .B(ck), .C(rc), .Y(c_f));
      sg13g2_or2_1 enable_1 (.A(b_t), .B(b_f), .X(ei1));

      // TWO RANKS, the late pair x1 driving the second rank's sources
      crdl_xor2_1 rank_1 (.A(ra), .A_N(ra_n), .B(b_t), .B_N(b_f), .CK(ck), .EI(ei1),
                          .EO(eo1), .X(x1), .X_N(x1_n));
      crdl_xor2_1 rank_2 (.A(x1), .A_N(x1_n), .B(c_t), .B_N(c_f), .CK(ck), .EI(eo1),
                          .EO(eo2), .X(x2), .X_N(x2_n));

      // CAPTURE
      sg13g2_dfrbp_1 reg_y (.CLK(clk), .D(x2), .RESET_B(rst_n), .Q(y[i]), .Q_N());
      sg13g2_dfrbp_1 reg_y_n (.CLK(clk), .D(x2_n), .RESET_B(rst_n), .Q(y_n[i]), .Q_N());
    end
  endgenerate
endmodule
