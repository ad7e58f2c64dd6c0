// Reset test of ilotrim_digital: every output must be known after reset.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'bx;
  logic        fine = 1'bx;
  logic [1:0]  test_mode = 2'bxx;
  logic        comparator = 1'bx;
  logic        trim_start = 1'bx;
  logic        trim_load = 1'b0;
  logic [5:0]  trim_in = 6'bxxxxxx;
  logic [63:0] outputs;

  // outputs fill bits 63 down to 10; the low ten are padding
  localparam int FIRST_OUTPUT = 10;

  ilotrim_digital_cosim dut (
      .in ({clk, rst_n, start, fine, test_mode, comparator, trim_start, trim_load, trim_in}),
      .out_high(outputs[63:32]),
      .out_low (outputs[31:0])
  );

  always #500 clk = ~clk;

  int unknown;

  // CHECK AFTER RESET
  initial begin
    #1200;
    unknown = 0;
    for (int bit_index = FIRST_OUTPUT; bit_index < 64; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    $display("unknown_outputs_in_reset = %0d", unknown);

    // release with idle inputs and clock a few cycles
    start = 1'b0;
    fine = 1'b0;
    test_mode = 2'd0;
    comparator = 1'b0;
    trim_start = 1'b0;
    rst_n = 1'b1;
    #5000;
    for (int bit_index = FIRST_OUTPUT; bit_index < 64; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
