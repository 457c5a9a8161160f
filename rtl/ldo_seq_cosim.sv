// Wake-up sequencer for d_cosim
`timescale 1ns / 1ps

// The shim maps the first node of each bridge vector to the most
// significant bit, so the deck lists [en clk] and [pgood pass_en amp_en bias_en].
module ldo_seq_cosim (
    input  logic [1:0] inputs,
    output logic [3:0] outputs
);

  ldo_seq seq (
      .en     (inputs[1]),
      .clk    (inputs[0]),
      .pgood  (outputs[3]),
      .pass_en(outputs[2]),
      .amp_en (outputs[1]),
      .bias_en(outputs[0])
  );

endmodule
