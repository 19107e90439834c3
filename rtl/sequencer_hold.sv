`timescale 1ns / 1ps

module sequencer_hold (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic       armed,
  output logic       core_rst_n,
  output logic       sleep,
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

  // arm latch, set while PD is high and cleared by the clamp's reset, which wins
  always_latch begin
    if (!rst_n) armed = 1'b0;
    else if (pd) armed = 1'b1;
  end

  // header off in power-down
  assign sleep = pd;

  // the switched logic leaves reset on the falling clock edge after PD falls, half a cycle after
  // the header turned on and half a cycle before its first sampling edge; the clock is gated
  // off in power-down so that this flop does not toggle there
  assign wake_clk = clk & ~pd;
  assign wake_clear_n = rst_n & ~pd;

  always_ff @(negedge wake_clk or negedge wake_clear_n) begin
    if (!wake_clear_n) core_rst_n <= 1'b0;
    else core_rst_n <= 1'b1;
  end

  // isolation: a gate whose other input is PD, so a floating output of the switched side draws
  // no current here
  assign sw   = ~(sw_b | {6{pd}});
  assign park = ~(park_b | pd);
  assign stim = ~(stim_b | pd);
  assign rev  = ~(rev_b | pd);
  assign lift = ~(lift_b | pd);
  assign busy = ~(busy_b | pd);

endmodule
