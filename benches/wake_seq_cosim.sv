`timescale 1ns / 1ps

// d_cosim carries one input and one output vector
module wake_seq_cosim (
    input  logic [2:0] control,
    output logic [3:0] state
);

  wake_seq sequencer (
      .clk(control[0]),
      .rst_n(control[1]),
      .en(control[2]),
      .bias_en(state[0]),
      .amp_en(state[1]),
      .out_en(state[2]),
      .ready(state[3])
  );

endmodule
