`timescale 1ns / 1ps

module sequencer_tb;

  localparam time Period = 1000;
  localparam time Launch = 5;
  localparam time Sample = 20;
  localparam int StimEdge = 8;
  localparam int PhaseCycles = 20;
  localparam int PulseCycles = StimEdge + 4 * PhaseCycles + 20;
  localparam int MaxCycles = 20000;
  localparam time HeaderTurnOn = 20;

  typedef enum {Safe, Disarmed, Wake, Stim, Gap, Reversal, Discharge, Idle} phase_t;

  typedef struct packed {
    logic [5:0] sw;
    logic       park;
    logic       stim;
    logic       rev;
    logic       lift;
    logic       busy;
    logic       sleep;
  } drive_t;

  logic       clk = 1'b0;
  `include "sequencer_harness.svh"

  always #(Period / 2) clk = ~clk;

  initial begin
    #(MaxCycles * Period);
    $fatal(1, "the bench ran past %0d cycles", MaxCycles);
  end

  // reference model
  logic       model_armed;
  logic       model_awake;
  int         model_edges;
  logic       model_run;
  logic       model_enabled;
  logic [5:0] model_code;

  always @(rst_n or pd) begin
    if (!rst_n) model_armed = 1'b0;
    else if (pd) model_armed = 1'b1;
    if (!rst_n || pd) begin
      model_awake = 1'b0;
      model_edges = 0;
    end
  end

  // the switched logic leaves reset on the first falling edge after PD falls or rst_n rises
  always @(negedge clk)
    if (rst_n && !pd) model_awake = 1'b1;

  always @(posedge clk)
    if (model_awake) begin
      if (model_edges < MaxCycles) model_edges++;
      if (model_edges == 1) begin
        model_run = model_armed;
        model_code = code;
      end
      if (model_edges == StimEdge) model_enabled = en;
    end

  function automatic phase_t expected_phase();
    if (!rst_n || pd || model_edges == 0) return Safe;
    if (!model_run) return Disarmed;
    if (model_edges < StimEdge) return Wake;
    if (!model_enabled) return Idle;
    if (model_edges < StimEdge + PhaseCycles) return Stim;
    if (model_edges < StimEdge + 2 * PhaseCycles) return Gap;
    if (model_edges < StimEdge + 3 * PhaseCycles) return Reversal;
    if (model_edges < StimEdge + 4 * PhaseCycles) return Discharge;
    return Idle;
  endfunction

  function automatic drive_t expected_drive(phase_t phase);
    drive_t drive = '0;
    drive.sleep = pd;
    case (phase)
      Wake: begin
        drive.sw = model_code;
        drive.park = 1'b1;
        drive.busy = 1'b1;
      end
      Stim: begin
        drive.sw = model_code;
        drive.stim = 1'b1;
        drive.lift = 1'b1;
        drive.busy = 1'b1;
      end
      Gap: begin
        drive.sw = model_code;
        drive.park = 1'b1;
        drive.lift = 1'b1;
        drive.busy = 1'b1;
      end
      Reversal: begin
        drive.sw = model_code;
        drive.rev = 1'b1;
        drive.lift = 1'b1;
        drive.busy = 1'b1;
      end
      Discharge: begin
        drive.park = 1'b1;
        drive.busy = 1'b1;
      end
      Idle: drive.park = 1'b1;
      default: ;
    endcase
    return drive;
  endfunction

  function automatic string differ(input string text, input string name, input logic [5:0] seen,
                                   input logic [5:0] wanted, input int width);
    string item;
    if (seen === wanted) return text;
    // Icarus gives an empty string from ?: on strings, hence the if statements
    if (width == 1) item = $sformatf("%s %b, expected %b", name, seen[0], wanted[0]);
    else item = $sformatf("%s %b, expected %b", name, seen, wanted);
    if (text == "") return item;
    return $sformatf("%s; %s", text, item);
  endfunction

  function automatic string differences(drive_t seen, drive_t wanted);
    string text = "";
    text = differ(text, "sw", seen.sw, wanted.sw, 6);
    text = differ(text, "park", seen.park, wanted.park, 1);
    text = differ(text, "stim", seen.stim, wanted.stim, 1);
    text = differ(text, "rev", seen.rev, wanted.rev, 1);
    text = differ(text, "lift", seen.lift, wanted.lift, 1);
    text = differ(text, "busy", seen.busy, wanted.busy, 1);
    text = differ(text, "sleep", seen.sleep, wanted.sleep, 1);
    return text;
  endfunction

  // case bookkeeping
  string case_name;
  string case_error;
  bit    active;
  bit    quiet;
  int    case_cycle;
  int    failures;
  int    cases;
  int    stim_rises;
  int    rev_rises;
  int    lift_rises;

  task automatic fail(input string text);
    if (active && case_error == "") case_error = $sformatf("cycle %0d, %s", case_cycle, text);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_error = "";
    case_cycle = 0;
    quiet = 1'b0;
    stim_rises = 0;
    rev_rises = 0;
    lift_rises = 0;
    active = 1'b1;
  endtask

  task automatic end_case();
    active = 1'b0;
    cases++;
    if (case_error == "") begin
      $display("case %s pass", case_name);
    end else begin
      failures++;
      $display("case %s fail: %s", case_name, case_error);
    end
  endtask

  task automatic count_pulses();
    stim_rises = 0;
    rev_rises = 0;
    lift_rises = 0;
  endtask

  task automatic expect_pulses(input int count);
    if (stim_rises != count || rev_rises != count)
      fail($sformatf("%0d stim and %0d reversal phases, expected %0d", stim_rises, rev_rises, count));
  endtask

  // comparison
  task automatic compare();
    drive_t seen;
    phase_t phase;
    string text;
    seen = {sw, park, stim, rev, lift, busy, sleep};
    phase = expected_phase();
    text = differences(seen, expected_drive(phase));
    if (text != "") fail($sformatf("%s: %s", phase.name(), text));
    if (quiet && {sw, park, stim, rev, lift, busy} !== '0) fail("an output moved with PD low after the reset");
  endtask

  always @(posedge clk) begin
    if (active) case_cycle++;
    #(Sample) compare();
    #(Period / 2) compare();
  end

  always @(posedge stim) if (active) stim_rises++;
  always @(posedge rev) if (active) rev_rises++;
  always @(posedge lift) if (active) lift_rises++;

  // PD must act without waiting for a clock edge
  always @(posedge pd) begin
    #1;
    if ({sw, park, stim, rev, lift, busy} !== '0) fail("an output was still high 1 ns after PD rose");
  end

  // the switched side's clock stays low in power-down, and every pulse that reaches it is whole
  time core_clock_rise;
  bit  core_clock_high;

  always @(posedge dut.core_clk) begin
    if (pd) fail("a clock edge reached the switched side with PD high");
    core_clock_rise = $time;
    core_clock_high = 1'b1;
  end

  always @(negedge dut.core_clk) begin
    if (core_clock_high && $time - core_clock_rise < Period / 2)
      fail($sformatf("a clock pulse of %0d ns reached the switched side", $time - core_clock_rise));
    core_clock_high = 1'b0;
  end

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(Launch);
  endtask

  task automatic power_down();
    pd = 1'b1;
    header_off = 1'b1;
  endtask

  // with no turn-on time the switched side is back at its reset values 1 ps before PD falls
  task automatic release_pd(input time turn_on = 0);
    if (turn_on == 0) begin
      header_off = 1'b0;
      #1ps;
    end
    pd = 1'b0;
    if (turn_on != 0) begin
      #(turn_on / 2);
      compare();
      #(turn_on / 2);
      header_off = 1'b0;
    end
  endtask

  task automatic prepare(input logic [5:0] value);
    rst_n = 1'b0;
    power_down();
    en = 1'b1;
    code = value;
    cycles(3);
    rst_n = 1'b1;
    cycles(3);
  endtask

  task automatic normal_pulse(input logic [5:0] value);
    begin_case($sformatf("pulse_code_%0d", value));
    prepare(value);
    release_pd();
    cycles(PulseCycles);
    expect_pulses(1);
    end_case();
  endtask

  task automatic pd_in_phase(input string name, input int edge_count);
    begin_case({"pd_in_", name});
    prepare(6'd42);
    release_pd();
    cycles(edge_count);
    power_down();
    cycles(4);
    count_pulses();
    release_pd();
    cycles(PulseCycles);
    expect_pulses(1);
    end_case();
  endtask

  initial begin
    rst_n = 1'b0;
    power_down();
    en = 1'b0;
    code = '0;
    cycles(2);

    normal_pulse(6'd0);
    normal_pulse(6'd1);
    normal_pulse(6'd11);
    normal_pulse(6'd42);
    normal_pulse(6'd63);

    // EN low only at the eighth edge
    begin_case("en_low");
    prepare(6'd63);
    release_pd();
    cycles(StimEdge - 1);
    en = 1'b0;
    cycles(1);
    en = 1'b1;
    cycles(PulseCycles);
    if (stim_rises || rev_rises || lift_rises)
      fail($sformatf("stim rose %0d, rev %0d and lift %0d times with EN low", stim_rises, rev_rises, lift_rises));
    end_case();

    pd_in_phase("wake", 4);
    pd_in_phase("stim", 15);
    pd_in_phase("gap", 35);
    pd_in_phase("reversal", 55);
    pd_in_phase("discharge", 75);
    pd_in_phase("done", 100);

    // the outputs must stay low while the header powers the switched side after PD falls. 20 ns
    // stands for a turn-on time that is not designed yet, and any time above zero gives the same result
    begin_case("header_turn_on");
    prepare(6'd63);
    release_pd(HeaderTurnOn);
    cycles(PulseCycles);
    end_case();

    // clamp reset during stim with PD held low. the clamp is not timed to CLK, so its reset is
    // released late in the cycle
    begin_case("reset_pd_low");
    prepare(6'd63);
    release_pd();
    cycles(15);
    rst_n = 1'b0;
    cycles(3);
    #(Period * 7 / 10);
    rst_n = 1'b1;
    count_pulses();
    quiet = 1'b1;
    cycles(200);
    quiet = 1'b0;
    expect_pulses(0);
    power_down();
    cycles(3);
    release_pd();
    cycles(PulseCycles);
    expect_pulses(1);
    end_case();

    // clamp reset during the gap, released with PD high
    begin_case("reset_pd_high");
    prepare(6'd11);
    release_pd();
    cycles(35);
    rst_n = 1'b0;
    power_down();
    cycles(3);
    rst_n = 1'b1;
    cycles(3);
    count_pulses();
    release_pd();
    cycles(PulseCycles);
    expect_pulses(1);
    end_case();

    // a new code every cycle after the first edge
    begin_case("code_change");
    prepare(6'd11);
    release_pd();
    repeat (PulseCycles) begin
      cycles(1);
      code = code + 6'd23;
    end
    expect_pulses(1);
    end_case();

    // EN high only at the eighth edge, then toggled
    begin_case("en_change");
    prepare(6'd42);
    en = 1'b0;
    cycles(1);
    release_pd();
    cycles(StimEdge - 1);
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    cycles(10);
    en = 1'b1;
    cycles(30);
    en = 1'b0;
    cycles(PulseCycles - StimEdge - 40);
    expect_pulses(1);
    end_case();

    if (cases == 0) $fatal(1, "no case ran");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
