// Conversions through ilotrim_digital against ilotrim_ctrl alone, cycle by cycle, under random requests.
`timescale 1ns / 1ps

module passthrough_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        fine = 1'b0;
  logic [1:0]  mode = 2'd0;
  logic        comparator = 1'b0;
  logic        trim_load = 1'b0;
  logic [5:0]  trim_in = 6'd0;

  // OUTPUTS IN ONE VECTOR EACH
  logic [50:0] alone;
  logic [50:0] top;
  logic        heat_en, trim_done, trim_fail;

  ilotrim_ctrl reference (
      .clk, .rst_n, .start, .fine, .mode, .comparator, .trim_load, .trim_in,
      .v1_base(alone[0]), .v1_ea(alone[1]), .v1_eb(alone[2]), .v2_base(alone[3]), .v2_ea(alone[4]),
      .v2_eb(alone[5]), .a1_ea(alone[6]), .a1_eb(alone[7]), .a2_ea(alone[8]), .a2_eb(alone[9]),
      .r1_ref(alone[10]), .r1_refn(alone[11]), .r2_ref(alone[12]), .r2_refn(alone[13]), .use_v(alone[14]),
      .use_a(alone[15]), .use_r(alone[16]), .integrator_reset(alone[17]), .dem_a(alone[23:18]),
      .trim_code(alone[29:24]), .bitstream(alone[30]), .busy(alone[31]), .done(alone[32]), .count(alone[50:33])
  );

  ilotrim_digital dut (
      .clk, .rst_n, .start, .fine, .test_mode(mode), .comparator, .trim_start(1'b0), .trim_load, .trim_in,
      .v1_base(top[0]), .v1_ea(top[1]), .v1_eb(top[2]), .v2_base(top[3]), .v2_ea(top[4]), .v2_eb(top[5]),
      .a1_ea(top[6]), .a1_eb(top[7]), .a2_ea(top[8]), .a2_eb(top[9]), .r1_ref(top[10]), .r1_refn(top[11]),
      .r2_ref(top[12]), .r2_refn(top[13]), .use_v(top[14]), .use_a(top[15]), .use_r(top[16]),
      .integrator_reset(top[17]), .dem_a(top[23:18]), .trim_code(top[29:24]), .bitstream(top[30]),
      .busy(top[31]), .done(top[32]), .count(top[50:33]), .heat_en, .trim_done, .trim_fail
  );

  always #500 clk = ~clk;

  int cycles = 0;
  int mismatches = 0;
  int conversions = 0;
  logic done_before = 1'b0;

  // RANDOM COMPARATOR AND REQUESTS
  // START and TRIM_LOAD also arrive while a conversion runs, where both designs must ignore them.
  always @(negedge clk) begin
    cycles++;
    if (alone !== top || heat_en !== 1'b0 || trim_done !== 1'b0 || trim_fail !== 1'b0) begin
      mismatches++;
      if (mismatches <= 5) $display("MISS cycle %0d: %h against %h", cycles, top, alone);
    end
    if (alone[32] && !done_before) conversions++;
    done_before = alone[32];
    comparator <= 1'($urandom_range(0, 1));
    start      <= ($urandom_range(0, 500) == 0);
    trim_load  <= ($urandom_range(0, 900) == 0);
    trim_in    <= 6'($urandom_range(0, 63));
    mode       <= ($urandom_range(0, 15) == 0) ? 2'($urandom_range(1, 2)) : 2'(3 * $urandom_range(0, 1));
    fine       <= 1'($urandom_range(0, 1));
  end

  initial begin
    #2200 rst_n = 1'b1;
    #800000000;
    rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    #200000000;
    $display("conversions = %0d", conversions);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
