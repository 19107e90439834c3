`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       en,
  input  logic [5:0] code,
  output logic [5:0] sw,
  output logic       park,
  output logic       stim,
  output logic       rev,
  output logic       lift,
  output logic       busy,
  output logic       sleep
);

  logic       armed;
  logic       core_rst_n;
  logic       core_clk;
  logic [5:0] sw_b;
  logic       park_b;
  logic       stim_b;
  logic       rev_b;
  logic       lift_b;
  logic       busy_b;

  // always powered
  sequencer_hold hold (
    .clk, .rst_n, .pd, .armed, .core_rst_n, .core_clk,
    .sw_b, .park_b, .stim_b, .rev_b, .lift_b, .busy_b,
    .sw, .park, .stim, .rev, .lift, .busy
  );

  // header off in power-down
  assign sleep = pd;

  // behind the VDDL header
  sequencer_core core (
    .clk(core_clk), .rst_n(core_rst_n), .armed, .en, .code,
    .sw_b, .park_b, .stim_b, .rev_b, .lift_b, .busy_b
  );

endmodule
