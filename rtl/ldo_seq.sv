// Wake-up sequencer
`timescale 1ns / 1ps

module ldo_seq #(
    parameter int AMP_CYCLES   = 3,   // bias_en to amp_en
    parameter int PASS_CYCLES  = 2,   // amp_en to pass_en
    parameter int PGOOD_CYCLES = 19   // pass_en to pgood: the slowest wake, 10 mA at ss_hot and 1.65 V, settles 17.3 us after pass_en
) (
    input  logic       clk,
    input  logic       en,
    input  logic       ref_sel,
    input  logic [5:0] trim,
    output logic       bias_en,
    output logic       amp_en,
    output logic       pass_en,
    output logic       pgood,
    output logic       ref_en,
    output logic [5:0] ref_trim
);

  // Gated-clock edges after bias_en at which each output rises
  localparam int AMP_EDGE   = AMP_CYCLES;
  localparam int PASS_EDGE  = AMP_EDGE + PASS_CYCLES;
  localparam int PGOOD_EDGE = PASS_EDGE + PGOOD_CYCLES;
  localparam int LAST       = PGOOD_EDGE - 1;
  localparam int WIDTH      = $clog2(LAST + 1);

  logic [1:0]       sync;
  logic             gated_clk;
  logic [WIDTH-1:0] count;

  // Synchronise the wake request
  // The flops load a constant 1 and are cleared by en itself, so en low
  // clears the whole sequence at once, whether the clock runs or not.
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign bias_en = sync[1];

  // Stop the clock in sleep and once the sequence is done
  ldo_seq_clock_gate gate (
      .clk      (clk),
      .enable   (bias_en & ~pgood),
      .gated_clk(gated_clk)
  );

  // Count gated edges, holding at the last state
  always_ff @(posedge gated_clk or negedge en)
    if (!en)                          count <= '0;
    else if (count != WIDTH'(LAST))   count <= count + 1'b1;

  // Register each output as a threshold on the count
  // An output rises at edge N when the count before the edge is N - 1, so
  // the thresholds nest and pass_en implies amp_en implies bias_en.
  always_ff @(posedge gated_clk or negedge en)
    if (!en) begin
      amp_en  <= 1'b0;
      pass_en <= 1'b0;
      pgood   <= 1'b0;
    end else begin
      amp_en  <= count >= WIDTH'(AMP_EDGE - 1);
      pass_en <= count >= WIDTH'(PASS_EDGE - 1);
      pgood   <= count >= WIDTH'(PGOOD_EDGE - 1);
    end

  // Hold the reference mode and trim from the first gated edge to sleep
  // The register takes its inputs on the gated clock, one cycle after
  // bias_en. Clocked on en, each flop would release its clear and take its
  // data at the same edge, a recovery violation.
  always_ff @(posedge gated_clk or negedge en)
    if (!en)              {ref_en, ref_trim} <= '0;
    else if (count == '0) {ref_en, ref_trim} <= {ref_sel, trim};

endmodule

// Latch-based clock gate
// Synthesis takes the kit's integrated clock gate; simulation the same
// function: the enable is latched while clk is low, so gated_clk has no
// glitch.
module ldo_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
