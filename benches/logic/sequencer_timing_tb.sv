`timescale 1ns / 1ps

module sequencer_timing_tb;

  localparam time Period = 1000;
  localparam time Launch = 5;
  localparam int RunCycles = 120;

  logic       clk = 1'b0;
  bit         logging;

  `include "sequencer_harness.svh"

  always #(Period / 2) clk = ~clk;

  always @(stim) if (logging) $display("change %0d stim %b", $time, stim);
  always @(rev) if (logging) $display("change %0d rev %b", $time, rev);
  always @(busy) if (logging) $display("change %0d busy %b", $time, busy);

  // inputs are applied after time 0, because a reset that is already low then gives the flops no edge
  initial begin
    #(Launch);
    rst_n = 1'b0;
    pd = 1'b1;
    en = 1'b1;
    code = 6'd63;
    repeat (3) @(posedge clk);
    #(Launch) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    $display("period_ns %0d", Period);
    $display("release_ns %0d", $time);
    logging = 1'b1;
    #(Launch) pd = 1'b0;
    repeat (RunCycles) @(posedge clk);
    #(Launch);
    $display("end");
    $finish(0);
  end

endmodule
