// Logic bench of ilotrim_digital around the real-number modulator and the die's heating model.
`timescale 1ns / 1ps

module logic_bench_tb;

  localparam real TAU_DRIFTING = 1.0;
  localparam int  HEAT_WAIT    = 524288;
  localparam int  TRIM_LIMIT   = 1200000;     // cycles; a trim takes about 918,000

  `include "model_harness.svh"

  // MONITOR OF THE RUNNING TRIM
  // At each conversion's end: its COUNT, and whether the code was 32 and the heater in its step of the
  // sequence (off for the three ambient conversions, on for the three heated ones).
  logic watching = 1'b0;
  logic done_before = 1'b0;
  int   conversions;
  int   counts [8];
  int   code_changes;
  int   heater_errors;

  always @(posedge clk) begin
    #1;
    if (watching && done && !done_before) begin
      if (conversions < 8) counts[conversions] = int'(count);
      if (trim_code !== 6'd32) code_changes++;
      if (heat_en !== (conversions >= 3)) heater_errors++;
      conversions++;
    end
    done_before = done;
  end

  // STIMULUS
  task automatic pulse_start();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  // One conversion from START to DONE; returns its COUNT and its length in cycles.
  task automatic convert(input bit long, output int result, output int length);
    fine = long;
    pulse_start();
    length = 1;
    while (busy) begin
      cycles(1);
      length++;
    end
    result = int'(count);
  endtask

  task automatic begin_trim(input real rise_value, input real tau_value);
    settle = 1'b0;
    rise = rise_value;
    tau = tau_value;
    conversions = 0;
    code_changes = 0;
    heater_errors = 0;
    watching = 1'b1;
    trim_start = 1'b1;
    cycles(1);
    trim_start = 1'b0;
  endtask

  task automatic finish_trim(input string name, output int length);
    length = 0;
    while (!trim_done && length < TRIM_LIMIT) begin
      cycles(1);
      length++;
    end
    watching = 1'b0;
    $display("trim %s conversions %0d counts %0d %0d %0d %0d %0d %0d code %0d done %0d fail %0d heat %0d busy %0d code_changes %0d heater_errors %0d cycles %0d",
             name, conversions, counts[0], counts[1], counts[2], counts[3], counts[4], counts[5], trim_code,
             trim_done, trim_fail, heat_en, busy, code_changes, heater_errors, length);
  endtask

  task automatic trim(input string name, input real rise_value, input real tau_value);
    int length;
    restart(27.0);
    begin_trim(rise_value, tau_value);
    finish_trim(name, length);
  endtask

  // CASES
  int result, length, reference, reference_length;
  int fast_alone, fine_alone, fast_after, fine_after;
  int fast_length, fine_length;

  initial begin
    for (int i = 0; i < 8; i++) counts[i] = 0;

    // Trims in range, out of range and on a drifting die
    trim("rise_35", 35.0, TAU_SETTLED);
    trim("rise_40", 40.0, TAU_SETTLED);
    trim("rise_45", 45.0, TAU_SETTLED);
    trim("no_rise", 0.0, TAU_SETTLED);
    trim("negative_rise", -40.0, TAU_SETTLED);
    trim("rise_20", 20.0, TAU_SETTLED);
    trim("rise_60", 60.0, TAU_SETTLED);
    trim("drifting", 40.0, TAU_DRIFTING);

    // START and TRIM_LOAD while a trim runs: both must be ignored
    restart(27.0);
    begin_trim(40.0, TAU_SETTLED);
    cycles(1000);
    pulse_start();
    cycles(HEAT_WAIT / 2 + 200000);
    trim_in = 6'd5;
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    while (conversions < 4) cycles(1);
    pulse_start();
    trim_in = 6'd60;
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    finish_trim("requests_during_trim", length);

    // RST_N in the heated wait: heater off and code 32 at once, nothing left running
    restart(27.0);
    begin_trim(40.0, TAU_SETTLED);
    while (conversions < 3) cycles(1);
    cycles(1000);
    $display("before_reset heat %0d busy %0d", heat_en, busy);
    #100 rst_n = 1'b0;
    #10 $display("in_reset heat %0d code %0d busy %0d done %0d trim_done %0d fail %0d", heat_en, trim_code, busy,
                 done, trim_done, trim_fail);
    watching = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    convert(1'b0, result, length);
    $display("after_reset count %0d cycles %0d code %0d", result, length, trim_code);

    // Conversions back to back with FINE changed, against each run alone from reset
    restart(60.0);
    load_code(31);
    convert(1'b0, fast_alone, fast_length);
    restart(60.0);
    load_code(31);
    convert(1'b1, fine_alone, fine_length);
    restart(60.0);
    load_code(31);
    convert(1'b0, fast_after, length);
    $display("back_to_back first fine 0 count %0d alone %0d cycles %0d alone %0d", fast_after, fast_alone, length,
             fast_length);
    convert(1'b1, fine_after, length);
    $display("back_to_back second fine 1 count %0d alone %0d cycles %0d alone %0d", fine_after, fine_alone, length,
             fine_length);
    convert(1'b0, fast_after, length);
    $display("back_to_back third fine 0 count %0d alone %0d cycles %0d alone %0d", fast_after, fast_alone, length,
             fast_length);

    // A conversion started on the cycle after TRIM_DONE rises runs at the new code
    restart(27.0);
    begin_trim(40.0, TAU_SETTLED);
    finish_trim("trim_then_convert", length);
    settle = 1'b1;
    ambient = 27.0;
    convert(1'b1, result, length);
    reference = int'(trim_code);
    restart(27.0);
    load_code(reference);
    convert(1'b1, fine_alone, reference_length);
    $display("after_trim count %0d code %0d cycles %0d alone %0d cycles_alone %0d", result, reference, length,
             fine_alone, reference_length);

    $display("end");
    $finish;
  end

endmodule
