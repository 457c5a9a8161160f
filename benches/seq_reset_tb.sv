// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int  CYCLES = 40;
  localparam time PERIOD = 1000ns;

  logic clk;
  logic en;
  logic clock_on;
  wire  bias_en, amp_en, pass_en, pgood;

  int checks;
  int unknowns;

  ldo_seq dut (
      .clk    (clk),
      .en     (en),
      .bias_en(bias_en),
      .amp_en (amp_en),
      .pass_en(pass_en),
      .pgood  (pgood)
  );

  // Run the clock only while clock_on is set
  initial clk = 1'b0;
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
    else          clk = 1'b0;
  end

  // Print the outputs at each change
  always @(bias_en, amp_en, pass_en, pgood)
    $display("seq_reset_tb: %0d ns en %b: bias_en %b amp_en %b pass_en %b pgood %b",
             $time, en, bias_en, amp_en, pass_en, pgood);

  // Count each output that is X or Z
  task automatic check(input string step);
    logic [3:0] outputs;
    outputs = {pgood, pass_en, amp_en, bias_en};
    checks += 4;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        $display("seq_reset_tb: %0d ns %s: output %0d is %b", $time, step,
                 bit_index, outputs[bit_index]);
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

  initial begin
    checks   = 0;
    unknowns = 0;
    clock_on = 1'b0;

    // Start with EN unknown and every register unknown
    en = 1'bx;
    #(PERIOD);

    // Clear with the clock stopped
    en = 1'b0;
    #(PERIOD / 4);
    check("EN low, clock stopped");

    // Run the clock in sleep
    clock_on = 1'b1;
    check_cycles(3, "EN low, clock running");

    // Wake between clock edges and run the whole sequence
    en = 1'b1;
    check_cycles(CYCLES, "after wake");

    // Sleep and wake again from the end of the sequence
    en = 1'b0;
    #(PERIOD / 10);
    check("EN low after the sequence");
    #(PERIOD / 10);
    en = 1'b1;
    check_cycles(8, "second wake");

    // Sleep in the middle of the sequence, with the clock stopped
    clock_on = 1'b0;
    #(2 * PERIOD);
    en = 1'b0;
    #(PERIOD / 10);
    check("EN low mid-sequence, clock stopped");

    $display("seq_reset_tb: checks = %0d", checks);
    $display("seq_reset_tb: unknowns = %0d", unknowns);
    $finish;
  end

endmodule
