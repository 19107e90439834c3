`timescale 1ns / 1ps

module sequencer_core (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       armed,
  input  logic       en,
  input  logic [5:0] code,
  output logic [5:0] sw_b,
  output logic       park_b,
  output logic       stim_b,
  output logic       rev_b,
  output logic       lift_b,
  output logic       busy_b
);

  localparam int WakeEdges = 8;
  localparam int PhaseCycles = 20;

  typedef enum logic [2:0] {
    Start,
    Disarmed,
    Wake,
    Stim,
    Gap,
    Reversal,
    Discharge,
    Done
  } state_t;

  state_t state, state_next;
  logic [4:0] count, count_next;
  logic [5:0] level, level_next;

  function automatic logic drive_code(state_t phase);
    return phase == Wake || phase == Stim || phase == Gap || phase == Reversal;
  endfunction

  // phase sequence
  always_comb begin
    state_next = state;
    count_next = count + 5'd1;
    level_next = level;
    case (state)
      Start: begin
        if (armed) state_next = Wake;
        else state_next = Disarmed;
        count_next = 5'd1;
        level_next = code;
      end
      Wake:
        if (count == 5'(WakeEdges - 1)) begin
          if (en) state_next = Stim;
          else state_next = Done;
          count_next = 5'd1;
        end
      Stim, Gap, Reversal, Discharge:
        if (count == 5'(PhaseCycles)) begin
          state_next = state_t'(state + 3'd1);
          count_next = 5'd1;
        end
      Disarmed, Done: count_next = '0;
    endcase
  end

  // registered drive, inverted for the isolation gates of the always-powered side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= Start;
      count  <= '0;
      level  <= '0;
      sw_b   <= '1;
      park_b <= 1'b1;
      stim_b <= 1'b1;
      rev_b  <= 1'b1;
      lift_b <= 1'b1;
      busy_b <= 1'b1;
    end else begin
      state  <= state_next;
      count  <= count_next;
      level  <= level_next;
      sw_b   <= drive_code(state_next) ? ~level_next : '1;
      park_b <= !(state_next == Wake || state_next == Gap || state_next == Discharge || state_next == Done);
      stim_b <= state_next != Stim;
      rev_b  <= state_next != Reversal;
      lift_b <= !(state_next == Stim || state_next == Gap || state_next == Reversal);
      busy_b <= !(drive_code(state_next) || state_next == Discharge);
    end
  end

endmodule
