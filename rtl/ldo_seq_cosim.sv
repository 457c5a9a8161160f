// Wake-up sequencer for d_cosim
`timescale 1ns / 1ps

// The shim maps the first node of each bridge vector to the most
// significant bit, so the deck lists [en clk ref_sel trim5 .. trim0] and
// [ref_en ref_trim5 .. ref_trim0 pgood pass_en amp_en bias_en].
module ldo_seq_cosim (
    input  logic [8:0]  inputs,
    output logic [10:0] outputs
);

  ldo_seq seq (
      .en      (inputs[8]),
      .clk     (inputs[7]),
      .ref_sel (inputs[6]),
      .trim    (inputs[5:0]),
      .ref_en  (outputs[10]),
      .ref_trim(outputs[9:4]),
      .pgood   (outputs[3]),
      .pass_en (outputs[2]),
      .amp_en  (outputs[1]),
      .bias_en (outputs[0])
  );

endmodule
