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
  output logic       busy
);

  localparam int WakeEdges = 8;
  localparam int PhaseCycles = 20;

  typedef enum logic [2:0] {
    Disarmed,
    Armed,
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
    if (pd) begin
      state_next = Armed;
      count_next = '0;
    end else begin
      case (state)
        Disarmed: count_next = '0;
        Armed: begin
          state_next = Wake;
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
        Done: count_next = '0;
        default: state_next = Disarmed;
      endcase
    end
  end

  // registered drive, so no decode glitch reaches the bridge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Disarmed;
      count <= '0;
      level <= '0;
      sw    <= '0;
      park  <= 1'b0;
      stim  <= 1'b0;
      rev   <= 1'b0;
      lift  <= 1'b0;
      busy  <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      level <= level_next;
      sw    <= drive_code(state_next) ? level_next : '0;
      park  <= state_next == Wake || state_next == Gap || state_next == Discharge || state_next == Done;
      stim  <= state_next == Stim;
      rev   <= state_next == Reversal;
      lift  <= state_next == Stim || state_next == Gap || state_next == Reversal;
      busy  <= drive_code(state_next) || state_next == Discharge;
    end
  end

endmodule
