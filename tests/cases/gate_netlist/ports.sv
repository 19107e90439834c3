module ports (
  input  logic       pd,
  output logic [1:0] x,
  input  logic       clk,
  input  logic [2:3] lane,
  output logic       armed
);
  assign x = lane;
  sg13g2_dlhrq_1 latch (.Q(armed), .D(1'b1), .GATE(pd), .RESET_B(clk));
endmodule
