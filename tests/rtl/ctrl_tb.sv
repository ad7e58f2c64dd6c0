// Self-checking test of the conversion control, alone or inside ilotrim_digital, around an ideal integrator.
`timescale 1ns / 1ps

module ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        fine = 1'b0;
  logic [1:0]  mode = 2'd0;
  logic        comparator = 1'b0;
  logic        trim_load = 1'b0;
  logic [5:0]  trim_in = 6'd0;

  logic v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb;
  logic a1_ea, a1_eb, a2_ea, a2_eb, r1_ref, r1_refn, r2_ref, r2_refn;
  logic use_v, use_a, use_r, integrator_reset, bitstream, busy, done;
  logic [5:0]  dem_a, trim_code;
  logic [17:0] count;

`ifdef DIGITAL_TOP
  logic heat_en, trim_done, trim_fail;

  ilotrim_digital dut (.test_mode(mode), .trim_start(1'b0), .*);
`else
  ilotrim_ctrl dut (.*);
`endif

  always #500 clk = ~clk;

  // FRONT END
  real vbe, dvbe, vref, alpha, offset;
  real integrator;
  int  failures = 0;
  int  dem_seen_dvbe[12];
  int  dem_seen_vbe[12];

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

  // A select pair or triple under a switched top plate must be one-hot: an open bottom plate is a miss.
  function automatic real node_v(input logic base, input logic ea, input logic eb);
    if (base + ea + eb != 1) failures++;
    return base ? 0.0 : ea ? emitter_a() : eb ? emitter_b() : 0.0;
  endfunction

  function automatic real node_a(input logic ea, input logic eb);
    if (ea + eb != 1) failures++;
    return ea ? emitter_a() : emitter_b();
  endfunction

  function automatic real node_r(input logic ref_pin, input logic refn_pin);
    if (ref_pin + refn_pin != 1) failures++;
    return ref_pin ? vref : 0.0;
  endfunction

  function automatic int dem_index();
    int units = 0, single = 0;
    for (int unit = 0; unit < 6; unit++) units += dem_a[unit];
    for (int unit = 0; unit < 6; unit++)
      if ((units == 1 && dem_a[unit]) || (units == 5 && !dem_a[unit])) single = unit;
    if (units != 1 && units != 5) failures++;
    return (units == 1) ? single : single + 6;
  endfunction

  // INTEGRATOR, ONE CYCLE PER CLOCK
  always @(negedge clk) begin
    real charge;
    charge = 0.0;
    if (v1_ea && v2_eb && a1_ea && a2_eb) failures++;
    if (use_v) charge += node_v(v1_base, v1_ea, v1_eb) - node_v(v2_base, v2_ea, v2_eb);
    if (use_a) charge += alpha * (node_a(a1_ea, a1_eb) - node_a(a2_ea, a2_eb));
    if (use_r) charge += node_r(r1_ref, r1_refn) - node_r(r2_ref, r2_refn);
    // a charge that is the same in every cycle stands for the integrator's offset
    if (use_v || use_a || use_r) charge += offset;
    if (busy && !integrator_reset) begin
      if (use_a && (a1_ea != a2_ea)) dem_seen_dvbe[dem_index()]++;
      else if (use_v && (v1_base != v2_base)) dem_seen_vbe[dem_index()]++;
    end
    if (integrator_reset) integrator = 0.0;
    else integrator += charge;
    comparator <= (integrator > 0.0);
  end

  // PLATE STATES OF THE MODE
  // While busy, C_V's and C_R's top plates switch in every mode and C_A's in a conversion and trim T. The
  // capacitor that the mode does not move holds its selects: C_V on BASE in trim T, C_R on VREFN in a
  // conversion, C_A with every select low in trim V.
  int plate_misses = 0;

  always @(negedge clk) begin
    logic right;
    if (busy) begin
      right = use_v === 1'b1 && use_r === 1'b1 && use_a === (mode != 2'd1);
      case (mode)
        2'd1:    right &= {a1_ea, a1_eb, a2_ea, a2_eb} === 4'b0000;
        2'd2:    right &= {v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb} === 6'b100100;
        default: right &= {r1_ref, r1_refn, r2_ref, r2_refn} === 4'b0101;
      endcase
    end else begin
      right = {use_v, use_a, use_r} === 3'b000;
    end
    if (!right) begin
      plate_misses++;
      if (plate_misses <= 5)
        $display("MISS plates in mode %0d, busy %b: use %b%b%b, v %b%b%b %b%b%b, a %b%b %b%b, r %b%b %b%b", mode,
                 busy, use_v, use_a, use_r, v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb, a1_ea, a1_eb, a2_ea,
                 a2_eb, r1_ref, r1_refn, r2_ref, r2_refn);
    end
  end

  task automatic convert(input logic [1:0] conversion_mode, input logic fine_mode, input real expected,
                         input string name);
    int cycles;
    real measured;
    cycles = (conversion_mode != 0) ? 65536 : fine_mode ? 8192 : 1024;
    for (int state = 0; state < 12; state++) begin
      dem_seen_dvbe[state] = 0;
      dem_seen_vbe[state] = 0;
    end
    @(posedge clk);
    mode <= conversion_mode;
    fine <= fine_mode;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    wait (!done);
    wait (done);
    @(negedge clk);
    measured = count / (2.0 * cycles);
    if ((measured - expected) > 1.0 / cycles || (expected - measured) > 1.0 / cycles) begin
      failures++;
      $display("MISS %s: ratio %f, expected %f", name, measured, expected);
    end
    for (int state = 1; state < 12; state++) begin
      if (dem_seen_dvbe[state] > dem_seen_dvbe[0] + 1 || dem_seen_dvbe[state] + 1 < dem_seen_dvbe[0]) begin
        failures++;
        $display("MISS %s: delta-VBE packets uneven over DEM states", name);
      end
      if (dem_seen_vbe[state] > dem_seen_vbe[0] + 1 || dem_seen_vbe[state] + 1 < dem_seen_vbe[0]) begin
        failures++;
        $display("MISS %s: VBE packets uneven over DEM states", name);
      end
    end
  endtask

  initial begin
    vbe = 0.63;
    dvbe = 0.0421;
    vref = 1.2;
    alpha = 14.4;
    offset = 0.0;
    integrator = 0.0;
    #2200 rst_n = 1'b1;

    // TRIM REGISTER
    if (trim_code !== 6'd32) failures++;
    trim_in = 6'd29;
    trim_load = 1'b1;
    @(posedge clk);
    @(posedge clk);
    trim_load = 1'b0;
    if (trim_code !== 6'd29) begin
      failures++;
      $display("MISS trim load");
    end

    // ACTIVITY RUN: one fast conversion with every net dumped, for the power estimate
    if ($test$plusargs("activity")) begin
      $dumpfile("activity.vcd");
      $dumpvars(0, dut);
      convert(2'd0, 1'b0, alpha * dvbe / (vbe + alpha * dvbe), "convert fast");
      $dumpoff;
      failures += plate_misses;
      $display("failures = %0d", failures);
      $finish;
    end

    // CONVERSIONS
    convert(2'd0, 1'b0, alpha * dvbe / (vbe + alpha * dvbe), "convert fast");
    offset = 0.004;
    convert(2'd0, 1'b0, alpha * dvbe / (vbe + alpha * dvbe), "convert fast with offset");
    convert(2'd0, 1'b1, alpha * dvbe / (vbe + alpha * dvbe), "convert fine with offset");
    offset = 0.0;
    vbe = 0.55;
    convert(2'd0, 1'b0, alpha * dvbe / (vbe + alpha * dvbe), "convert hot");
    convert(2'd1, 1'b0, vbe / vref, "trim V");

    // HALF COUNTS
    // Without offset the second half mirrors the first, so the ones alone move COUNT in steps of four half
    // counts; the residue decisions must fill in the steps between.
    begin
      int between_steps = 0;
      for (int step = 0; step < 8; step++) begin
        vbe = 0.6300 + 0.0004 * step;
        convert(2'd0, 1'b0, alpha * dvbe / (vbe + alpha * dvbe), "convert, half-count sweep");
        between_steps += count[1];
      end
      if (between_steps == 0) begin
        failures++;
        $display("MISS every fast COUNT of the sweep is a multiple of four");
      end
      vbe = 0.55;
    end
    convert(2'd2, 1'b0, alpha * dvbe / vref, "trim T");

    failures += plate_misses;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
