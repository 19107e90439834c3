`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam time Period = 1000;
  localparam time Launch = 5;
  localparam int ResetCycles = 4;
  localparam int RunCycles = 300;

  // no initial values: every input starts at x like the state
  logic       clk;
  `include "sequencer_harness.svh"

  int seed = 20251;
  int unknowns;
  int samples;
  bit sampling;

  function automatic int draw(input int low, input int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  function automatic bit state_unknown();
    return dut.hold.armed === 1'bx && dut.hold.core_rst_n === 1'bx && dut.core.state === 3'bxxx
      && dut.core.count === 5'bxxxxx && dut.core.level === 6'bxxxxxx && dut.core.sw_b === 6'bxxxxxx
      && dut.core.park_b === 1'bx && dut.core.stim_b === 1'bx && dut.core.rev_b === 1'bx
      && dut.core.lift_b === 1'bx && dut.core.busy_b === 1'bx;
  endfunction

  // unknown output bits
  task automatic sample();
    logic [11:0] outputs;
    outputs = {sw, park, stim, rev, lift, busy, sleep};
    samples++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index])) unknowns++;
  endtask

  always @(posedge clk)
    if (sampling) begin
      #20 sample();
      #250 sample();
      #250 sample();
      #250 sample();
    end

  task automatic drive_pd(input logic value);
    if (value) begin
      pd = 1'b1;
      header_off = 1'b1;
    end else begin
      header_off = 1'b0;
      #1ps;
      pd = 1'b0;
    end
  endtask

  task automatic launch(input logic pd_value);
    @(posedge clk);
    #(Launch);
    drive_pd(pd_value);
    en = draw(0, 1);
    code = draw(0, 63);
  endtask

  initial begin
    int low_cycles;
    int high_cycles;

    #1;
    if (!state_unknown()) $fatal(1, "the sequencer's state is known before its reset");

    // reset with random inputs
    rst_n = 1'b0;
    drive_pd(draw(0, 1));
    en = draw(0, 1);
    code = draw(0, 63);
    #1 sample();
    clk = 1'b0;
    sampling = 1'b1;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none
    repeat (ResetCycles) launch(draw(0, 1));

    // release between edges, as the clamp is not timed to CLK
    #(Period * 3 / 10);
    rst_n = 1'b1;

    // PD cycles of random length
    for (int cycle = 0; cycle < RunCycles; cycle += low_cycles + high_cycles) begin
      low_cycles = draw(20, 110);
      high_cycles = draw(1, 4);
      repeat (low_cycles) launch(1'b0);
      repeat (high_cycles) launch(1'b1);
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_samples = %0d", samples);
    $finish(0);
  end

endmodule
