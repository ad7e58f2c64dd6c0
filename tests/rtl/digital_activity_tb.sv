// One fast conversion of the logic's top around an ideal integrator, with every net dumped for the power estimate.
`timescale 1ns / 1ps

module digital_activity_tb;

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
  logic use_v, use_a, use_r, integrator_reset;
  logic [5:0]  dem_a, trim_code;
  logic heat_en, bitstream, busy, done, trim_done, trim_fail;
  logic [17:0] count;

  ilotrim_digital dut (.*);

  always #500 clk = ~clk;

  // FRONT END
  real vbe = 0.63;
  real dvbe = 0.0421;
  real vref = 1.2;
  real alpha = 14.4;
  real integrator = 0.0;
  int  failures = 0;

  function automatic real emitter_a();
    int units = 0;
    for (int unit = 0; unit < 6; unit++) units += dem_a[unit];
    return (units == 1) ? vbe : vbe + dvbe;
  endfunction

  function automatic real emitter_b();
    int units = 0;
    for (int unit = 0; unit < 6; unit++) units += !dem_a[unit];
    return (units == 1) ? vbe : vbe + dvbe;
  endfunction

  function automatic real node_v(input logic base, input logic ea, input logic eb);
    return base ? 0.0 : ea ? emitter_a() : eb ? emitter_b() : 0.0;
  endfunction

  // INTEGRATOR, ONE CYCLE PER CLOCK
  always @(negedge clk) begin
    real charge;
    charge = 0.0;
    if (use_v) charge += node_v(v1_base, v1_ea, v1_eb) - node_v(v2_base, v2_ea, v2_eb);
    if (use_a) charge += alpha * ((a1_ea ? emitter_a() : emitter_b()) - (a2_ea ? emitter_a() : emitter_b()));
    if (use_r) charge += (r1_ref ? vref : 0.0) - (r2_ref ? vref : 0.0);
    if (integrator_reset) integrator = 0.0;
    else integrator += charge;
    comparator <= (integrator > 0.0);
  end

  initial begin
    real expected, measured;
    #2200 rst_n = 1'b1;
    if (trim_code !== 6'd32 || heat_en !== 1'b0) begin
      failures++;
      $display("MISS reset: trim code %0d, heater %b", trim_code, heat_en);
    end

    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    wait (!done);
    wait (done);
    @(negedge clk);
    $dumpoff;

    expected = alpha * dvbe / (vbe + alpha * dvbe);
    measured = count / 2048.0;
    if ((measured - expected) > 1.0 / 1024 || (expected - measured) > 1.0 / 1024) begin
      failures++;
      $display("MISS conversion: ratio %f, expected %f", measured, expected);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
