// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int         CYCLES = 40;
  localparam time        PERIOD = 1000ns;
  localparam logic [6:0] CODE   = 7'b1010110;

  logic       clk;
  logic       en;
  logic       clock_on;
  logic [6:0] code;
  wire        bias_en, amp_en, pass_en, pgood, ref_en;
  wire  [5:0] ref_trim;

  int checks;
  int unknowns;
  int register_checks;
  int register_errors;

  ldo_seq dut (
      .clk     (clk),
      .en      (en),
      .ref_sel (code[6]),
      .trim    (code[5:0]),
      .bias_en (bias_en),
      .amp_en  (amp_en),
      .pass_en (pass_en),
      .pgood   (pgood),
      .ref_en  (ref_en),
      .ref_trim(ref_trim)
  );

  // Run the clock only while clock_on is set
  initial clk = 1'b0;
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
    else          clk = 1'b0;
  end

  // Print the outputs at each change
  always @(bias_en, amp_en, pass_en, pgood, ref_en, ref_trim)
    $display("seq_reset_tb: %0d ns en %b: bias_en %b amp_en %b pass_en %b pgood %b ref_en %b ref_trim %b",
             $time, en, bias_en, amp_en, pass_en, pgood, ref_en, ref_trim);

  // Count each output that is X or Z
  task automatic check(input string step);
    logic [10:0] outputs;
    outputs = {ref_en, ref_trim, pgood, pass_en, amp_en, bias_en};
    checks += 11;
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        $display("seq_reset_tb: %0d ns %s: output %0d is %b", $time, step,
                 bit_index, outputs[bit_index]);
      end
    end
  endtask

  // Count each known register bit that differs from the expected code
  // An unknown bit is left to check, which counts it already.
  task automatic check_register(input logic [6:0] expected, input string step);
    logic [6:0] held;
    held = {ref_en, ref_trim};
    register_checks++;
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if ((held[bit_index] === 1'b0 || held[bit_index] === 1'b1)
          && held[bit_index] !== expected[bit_index]) begin
        register_errors++;
        $display("seq_reset_tb: %0d ns %s: register %b, expected %b", $time, step,
                 held, expected);
        break;
      end
    end
  endtask

  // Check once in each clock cycle, halfway through the low phase
  task automatic check_cycles(input int count, input string step);
    repeat (count) begin
      @(negedge clk);
      #(PERIOD / 4);
      check(step);
    end
  endtask

  // Present the code only around the first gated edge after bias_en
  // The complement stands before and after it, so that a sample at any
  // other edge takes the wrong level of every bit.
  task automatic present_code();
    @(posedge bias_en);
    @(negedge clk);
    code = CODE;
    #(PERIOD / 4);
    check_register(7'b0, "before the first gated edge");
    @(posedge clk);
    #(PERIOD / 4);
    check_register(CODE, "first gated edge");
    @(negedge clk);
    code = ~CODE;
  endtask

  initial begin
    checks          = 0;
    unknowns        = 0;
    register_checks = 0;
    register_errors = 0;
    clock_on        = 1'b0;

    // Start with EN, the code and every register unknown
    en   = 1'bx;
    code = 7'bx;
    #(PERIOD);

    // Clear with the clock stopped
    en = 1'b0;
    #(PERIOD / 4);
    check("EN low, clock stopped");
    check_register(7'b0, "EN low, clock stopped");

    // Run the clock in sleep
    clock_on = 1'b1;
    check_cycles(3, "EN low, clock running");

    // Wake between clock edges and run the whole sequence
    code = ~CODE;
    en   = 1'b1;
    fork
      check_cycles(CYCLES, "after wake");
      present_code();
    join
    check_register(CODE, "end of the sequence");

    // Sleep and wake again from the end of the sequence, with the other code
    en = 1'b0;
    #(PERIOD / 10);
    check("EN low after the sequence");
    check_register(7'b0, "EN low after the sequence");
    #(PERIOD / 10);
    en = 1'b1;
    check_cycles(8, "second wake");
    check_register(~CODE, "second wake");

    // Sleep in the middle of the sequence, with the clock stopped
    clock_on = 1'b0;
    #(2 * PERIOD);
    en = 1'b0;
    #(PERIOD / 10);
    check("EN low mid-sequence, clock stopped");
    check_register(7'b0, "EN low mid-sequence, clock stopped");

    $display("seq_reset_tb: checks = %0d", checks);
    $display("seq_reset_tb: unknowns = %0d", unknowns);
    $display("seq_reset_tb: register_checks = %0d", register_checks);
    $display("seq_reset_tb: register_errors = %0d", register_errors);
    $finish;
  end

endmodule
