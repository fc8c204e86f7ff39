module toy_block(clk, rst_n, a, b, c, y, y_n);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  input [1:0] c;
  output [1:0] y;
  output [1:0] y_n;
  wire ck;
  wire \bit_[0].x2 ;
  wire \bit_[0].x2_n ;
  wire net1;
  wire [3:2] sum;
  toy_inv_1 ck_lag (.A(clk), .Y(ck));
  toy_crdl_1 \bit_[0].rank_2  (
    .A(a[0]),
    .A_N(b[0]),
    .B(c[0],
    .B_N(a[1]),
    .CK(ck),
    .EI(b[1]),
    .EO(),
    .X(\bit_[0].x2 ),
    .X_N(\bit_[0].x2_n )
  );
  toy_dff_1 \bit_[0].reg_y  (.CLK(clk), .D(\bit_[0].x2 ), .RESET_B(rst_n), .Q(y[0]), .Q_N());
  toy_dff_1 \bit_[0].reg_y_n  (.CLK(clk), .D(\bit_[0].x2_n ), .RESET_B(rst_n), .Q(sum[2]), .Q_N(net1));
  toy_inv_1 \bit_[1].invert  (.A(c[1]), .Y(y[1]));
  toy_inv_1 \bit_[1].invert_n  (.A(y[1]), .Y(y_n[1]));
  assign y_n[0] = sum[2];
  toy_fill_1 FILLER_0_0 ();
  toy_fill_1 FILLER_0_1 ();
endmodule
