module demo (input clk, input rst_n, input pd, input [1:0] x_b, input [2:3] lane, output [1:0] x, output core_rst_n, output far);
  wire isolate, high;
  sg13g2_nand2b_1 gate_isolate (.Y(isolate), .A_N(pd), .B(core_rst_n));
  sg13g2_nor2_1 gate_x0 (.B(x_b[0]), .A(isolate), .Y(x[0]));
  sg13g2_nor2_1 gate_x1 (.A(x_b[1]), .B(isolate), .Y(x[1]));
  sg13g2_dfrbpq_1 wake (.D(high), .RESET_B(rst_n), .CLK(clk), .Q(core_rst_n));
  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_inv_1 lane_inv (.A(lane[2]), .Y(far));
endmodule
