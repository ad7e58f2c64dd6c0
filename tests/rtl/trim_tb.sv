// Directed trims of ilotrim_digital with a scripted comparator that gives each conversion an exact COUNT.
`timescale 1ns / 1ps

module trim_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        fine = 1'b0;
  logic [1:0]  test_mode = 2'd0;
  logic        trim_start = 1'b0;
  logic        trim_load = 1'b0;
  logic [5:0]  trim_in = 6'd0;
  logic        comparator = 1'b0;

  logic v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb;
  logic a1_ea, a1_eb, a2_ea, a2_eb, r1_ref, r1_refn, r2_ref, r2_refn;
  logic use_v, use_a, use_r, integrator_reset, heat_en, bitstream, busy, done, trim_done, trim_fail;
  logic [5:0]  dem_a, trim_code;
  logic [17:0] count;

  ilotrim_digital dut (.*);

  always #500 clk = ~clk;

  localparam int HALF_LENGTH = 32768;

  int failures = 0;

  // SCRIPTED COMPARATOR
  // Each conversion takes the next COUNT of the script. Half h gives ones[h] ones in its first cycles and
  // the residue decision residue[h] in its last; the second half's decision is inverted by the chopping.
  int script[$];
  int half_index;            // halves begun since the script was set
  int cycle_in_half;
  int ones[2];
  int residue[2];
  logic reset_before = 1'b1;

  // The six conversions of a trim must be V, T, V with the heater off, then V, T, V with it on, at code 32.
  int conversions_seen;
  int heat_cycles;           // cycles with the heater on before the first heated conversion
  logic watch_sequence = 1'b0;

  // PLATE STATES
  // Every integrating cycle is held to the plate states of the mode that its conversion should run in.
  // C_V's and C_R's top plates switch in every mode and C_A's only in trim T; trim T keeps C_V on BASE in
  // both phases and trim V leaves every C_A select low. Trim V moves C_V and trim T moves C_A in every
  // integrating cycle, so a conversion in place of either is caught.
  logic [1:0] expected_mode;
  logic       watch_plates = 1'b0;
  int         plate_misses;

  function automatic logic plates_right(input logic [1:0] plate_mode);
    case (plate_mode)
      2'd1: return {use_v, use_a, use_r} === 3'b101
                   && {a1_ea, a1_eb, a2_ea, a2_eb} === 4'b0000
                   && {v1_base, v1_ea, v1_eb} !== {v2_base, v2_ea, v2_eb};
      2'd2: return {use_v, use_a, use_r} === 3'b111
                   && {v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb} === 6'b100100
                   && {a1_ea, a1_eb} !== {a2_ea, a2_eb};
      default: return 1'b0;
    endcase
  endfunction

  task automatic report_plates(input string name);
    if (plate_misses != 0) begin
      failures++;
      $display("MISS %s: %0d cycles with the wrong plate states", name, plate_misses);
    end
  endtask

  task automatic check_conversion();
    expected_mode = (conversions_seen == 1 || conversions_seen == 4) ? 2'd2 : 2'd1;
    if (heat_en !== (conversions_seen >= 3)) begin
      failures++;
      $display("MISS conversion %0d with heat_en %b", conversions_seen, heat_en);
    end
    if (trim_code !== 6'd32) begin
      failures++;
      $display("MISS conversion %0d at code %0d", conversions_seen, trim_code);
    end
    conversions_seen++;
  endtask

  task automatic split(input int target);
    int total_ones;
    residue[0] = target % 2;
    residue[1] = 0;
    total_ones = (target - residue[0]) / 2;
    ones[0] = (total_ones + 1) / 2;
    ones[1] = total_ones - ones[0];
  endtask

  always @(negedge clk) begin
    logic wanted;
    if (reset_before && !integrator_reset) begin
      if (half_index % 2 == 0) begin
        if (script.size() == 0) begin
          failures++;
          $display("MISS conversion started with no scripted COUNT left");
          split(0);
        end else begin
          split(script.pop_front());
        end
      end
      if (watch_sequence && half_index % 2 == 0) check_conversion();
      half_index++;
      cycle_in_half = 0;
    end
    if (watch_plates && !integrator_reset && !plates_right(expected_mode)) plate_misses++;
    if (watch_sequence && heat_en && done) heat_cycles++;
    reset_before = integrator_reset;
    if (!integrator_reset) begin
      cycle_in_half++;
      if (cycle_in_half < HALF_LENGTH) wanted = (cycle_in_half <= ones[(half_index - 1) % 2]);
      else wanted = residue[(half_index - 1) % 2] != 0;
      comparator <= wanted ^ ((half_index - 1) % 2 == 1);
    end
  end

  task automatic pulse(ref logic line);
    @(negedge clk);
    line = 1'b1;
    @(negedge clk);
    line = 1'b0;
  endtask

  task automatic load_script(input int v1a, input int t1, input int v1b, input int v2a, input int t2,
                             input int v2b);
    script = {v1a, t1, v1b, v2a, t2, v2b};
    half_index = 0;
  endtask

  // One trim; prints the result for the Python reference to compare.
  task automatic trim(input string name, input int v1a, input int t1, input int v1b, input int v2a,
                      input int t2, input int v2b);
    load_script(v1a, t1, v1b, v2a, t2, v2b);
    conversions_seen = 0;
    heat_cycles = 0;
    plate_misses = 0;
    watch_sequence = 1'b1;
    watch_plates = 1'b1;
    pulse(trim_start);
    wait (trim_done);
    @(negedge clk);
    watch_sequence = 1'b0;
    watch_plates = 1'b0;
    report_plates(name);
    if (conversions_seen != 6 || script.size() != 0) begin
      failures++;
      $display("MISS %s: %0d conversions", name, conversions_seen);
    end
    if (heat_en !== 1'b0 || busy !== 1'b0) begin
      failures++;
      $display("MISS %s: heat_en %b busy %b after the trim", name, heat_en, busy);
    end
    if (heat_cycles < 524288) begin
      failures++;
      $display("MISS %s: heated conversions began after %0d cycles", name, heat_cycles);
    end
    $display("trim %s %0d %0d %0d %0d %0d %0d code %0d fail %0d heat %0d", name, v1a, t1, v1b, v2a, t2, v2b,
             trim_code, trim_fail, heat_cycles);
  endtask

  // One test-mode conversion with a scripted COUNT.
  task automatic test_conversion(input logic [1:0] conversion_mode, input int target);
    script = {target};
    half_index = 0;
    test_mode = conversion_mode;
    expected_mode = conversion_mode;
    plate_misses = 0;
    watch_plates = 1'b1;
    pulse(start);
    wait (!done);
    wait (done);
    @(negedge clk);
    watch_plates = 1'b0;
    test_mode = 2'd0;
    if (count !== 18'(target)) begin
      failures++;
      $display("MISS test-mode %0d conversion: COUNT %0d, scripted %0d", conversion_mode, count, target);
    end
    report_plates($sformatf("test-mode %0d conversion", conversion_mode));
    if ({use_v, use_a, use_r} !== 3'b000) begin
      failures++;
      $display("MISS use flags %b%b%b after the test-mode %0d conversion", use_v, use_a, use_r, conversion_mode);
    end
  endtask

  int    cases;
  string case_file;
  string name;
  int    counts[6];

  initial begin
    #2200 rst_n = 1'b1;

    // TEST-MODE CONVERSIONS
    test_conversion(2'd1, 81234);
    if (trim_code !== 6'd32) failures++;
    test_conversion(2'd2, 71);

    // REQUESTS WHILE A TRIM RUNS
    // START, TRIM_LOAD and TRIM_START during the heat wait and during a conversion must change nothing.
    fork
      trim("requests_ignored", 60000, 40000, 60000, 52000, 48000, 52000);
      begin
        wait (heat_en);
        repeat (1000) @(negedge clk);
        trim_in = 6'd5;
        pulse(trim_load);
        pulse(start);
        pulse(trim_start);
        wait (!integrator_reset);
        repeat (100) @(negedge clk);
        pulse(trim_load);
        pulse(start);
      end
    join

    // CASES FROM THE FILE
    if (!$value$plusargs("cases=%s", case_file)) begin
      $display("MISS no +cases file");
      failures++;
    end else begin
      int file;
      file = $fopen(case_file, "r");
      if (file == 0) begin
        $display("MISS cannot open %s", case_file);
        failures++;
      end else begin
        while ($fscanf(file, "%s %d %d %d %d %d %d", name, counts[0], counts[1], counts[2], counts[3],
                       counts[4], counts[5]) == 7) begin
          trim(name, counts[0], counts[1], counts[2], counts[3], counts[4], counts[5]);
          cases++;
        end
        $fclose(file);
      end
    end
    $display("cases = %0d", cases);

    // RESET DURING A TRIM
    // A code from TRIM_LOAD first, so that the return to 32 is seen; RST_N falls with the heater on.
    load_script(60000, 40000, 60000, 52000, 48000, 52000);
    pulse(trim_start);
    wait (heat_en);
    repeat (3) @(negedge clk);
    #100 rst_n = 1'b0;
    #10;
    if (heat_en !== 1'b0 || trim_code !== 6'd32 || busy !== 1'b0 || trim_done !== 1'b0 || trim_fail !== 1'b0) begin
      failures++;
      $display("MISS RST_N during the trim: heat_en %b code %0d busy %b", heat_en, trim_code, busy);
    end
    #2000 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    if (heat_en !== 1'b0 || busy !== 1'b0) begin
      failures++;
      $display("MISS the trim resumed after RST_N");
    end
    $display("reset_during_trim heat %b code %0d", heat_en, trim_code);

    // RESET AFTER A LOADED CODE
    trim_in = 6'd9;
    pulse(trim_load);
    if (trim_code !== 6'd9) begin
      failures++;
      $display("MISS TRIM_LOAD while idle");
    end
    #100 rst_n = 1'b0;
    #10;
    if (trim_code !== 6'd32) begin
      failures++;
      $display("MISS RST_N left code %0d", trim_code);
    end
    #2000 rst_n = 1'b1;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
