`timescale 1ns / 1ps

module sequencer_hold (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic       armed,
  output logic       core_rst_n,
  output logic       core_clk,
  input  logic [5:0] sw_b,
  input  logic       park_b,
  input  logic       stim_b,
  input  logic       rev_b,
  input  logic       lift_b,
  input  logic       busy_b,
  output logic [5:0] sw,
  output logic       park,
  output logic       stim,
  output logic       rev,
  output logic       lift,
  output logic       busy
);

  logic wake_clk;
  logic wake_clear_n;
  logic isolate;

  // arm latch, set while PD is high and cleared by the clamp's reset, which wins
  // the kit's latch with reset is placed by hand, because synthesis maps the inferred one to a plain
  // latch with D from rst_n, which catches a 1 as rst_n rises with PD low
  sg13g2_dlhrq_1 arm_latch (.Q(armed), .D(1'b1), .GATE(pd), .RESET_B(rst_n));

  // the switched logic leaves reset on the falling clock edge after PD falls, half a cycle after
  // the header turned on and half a cycle before its first sampling edge; the clock is gated
  // off in power-down so that this flop does not toggle there
  assign wake_clk = clk & ~pd;
  assign wake_clear_n = rst_n & ~pd;

  always_ff @(negedge wake_clk or negedge wake_clear_n) begin
    if (!wake_clear_n) core_rst_n <= 1'b0;
    else core_rst_n <= 1'b1;
  end

  // core clock, enabled by the core's own reset release
  // the kit's clock gate latches its enable while CLK is low, so a PD edge in the high phase cuts no pulse short
  // and a release starts no pulse, and the switched core sees no clock edge at any pin in power-down
  sg13g2_lgcp_1 clock_gate (.GCLK(core_clk), .CLK(clk), .GATE(core_rst_n));

  // isolation from PD until the switched logic leaves reset, because its outputs are not valid while
  // the header turns on; the isolating input blocks the gate's path, so a floating output of the
  // switched side draws no current here
  assign isolate = pd | ~core_rst_n;
  assign sw   = ~(sw_b | {6{isolate}});
  assign park = ~(park_b | isolate);
  assign stim = ~(stim_b | isolate);
  assign rev  = ~(rev_b | isolate);
  assign lift = ~(lift_b | isolate);
  assign busy = ~(busy_b | isolate);

endmodule
