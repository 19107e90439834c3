  logic       rst_n;
  logic       pd;
  logic       en;
  logic [5:0] code;
  logic [5:0] sw;
  logic       park;
  logic       stim;
  logic       rev;
  logic       lift;
  logic       busy;
  logic       sleep;

  sequencer dut (
    .clk, .rst_n, .pd, .en, .code,
    .sw, .park, .stim, .rev, .lift, .busy, .sleep
  );

  // the header is off while PD is high and the switched side's outputs float. they are forced to x
  // there, so only the isolation gates can hold the outputs low
  logic header_off = 1'b0;

  always @(header_off)
    if (header_off) begin
      force dut.sw_b = 'x;
      force dut.park_b = 1'bx;
      force dut.stim_b = 1'bx;
      force dut.rev_b = 1'bx;
      force dut.lift_b = 1'bx;
      force dut.busy_b = 1'bx;
    end else begin
      release dut.sw_b;
      release dut.park_b;
      release dut.stim_b;
      release dut.rev_b;
      release dut.lift_b;
      release dut.busy_b;
    end
