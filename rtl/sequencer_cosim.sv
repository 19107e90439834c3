`timescale 1ns / 1ps

// d_cosim wrapper: ngspice maps one input and one output vector in port order
module sequencer_cosim (
  input  logic [9:0]  pins,
  output logic [10:0] drive
);

  sequencer core (
    .clk  (pins[0]),
    .rst_n(pins[1]),
    .pd   (pins[2]),
    .en   (pins[3]),
    .code (pins[9:4]),
    .sw   (drive[5:0]),
    .park (drive[6]),
    .stim (drive[7]),
    .rev  (drive[8]),
    .lift (drive[9]),
    .busy (drive[10]),
    .sleep()
  );

endmodule
