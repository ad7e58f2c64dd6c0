// Digital top of ilotrim: conversion control and trim sequencer behind the macro's logic pins.

module ilotrim_digital (
    input  logic        clk,          // rises with PH1
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,         // 0: 1024 cycles, 1: 8192 cycles
    input  logic [1:0]  test_mode,    // 1 or 2 with START: one trim V or trim T conversion
    input  logic        trim_start,
    input  logic        trim_load,
    input  logic [5:0]  trim_in,
    input  logic        comparator,

    // sampler input-plate selects, phase 1 and phase 2
    output logic        v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb,
    output logic        a1_ea, a1_eb, a2_ea, a2_eb,
    output logic        r1_ref, r1_refn, r2_ref, r2_refn,
    output logic        use_v, use_a, use_r,
    output logic        integrator_reset,
    output logic [5:0]  dem_a,
    output logic [5:0]  trim_code,

    output logic        heat_en,
    output logic        bitstream,
    output logic        busy,         // a conversion or a trim runs
    output logic        done,
    output logic [17:0] count,
    output logic        trim_done,
    output logic        trim_fail
);

  logic       conversion_busy;
  logic       trim_busy;
  logic       trim_conversion_start;
  logic [1:0] trim_conversion_mode;
  logic       trim_code_load;
  logic [5:0] trim_code_value;

  // REQUESTS, TAKEN ONLY WHILE NOTHING RUNS
  // START wins over TRIM_START in the same cycle; a code loaded with TRIM_START is replaced by mid-scale.
  logic idle;
  logic conversion_request;
  logic trim_request;
  logic load_request;

  assign idle               = !conversion_busy && !trim_busy;
  assign conversion_request = idle && start;
  assign trim_request       = idle && trim_start && !start;
  assign load_request       = idle && trim_load;

  ilotrim_ctrl ctrl (
      .clk             (clk),
      .rst_n           (rst_n),
      .start           (conversion_request || trim_conversion_start),
      .fine            (fine),
      .mode            (trim_busy ? trim_conversion_mode : test_mode),
      .comparator      (comparator),
      .trim_load       (load_request || trim_code_load),
      .trim_in         (trim_code_load ? trim_code_value : trim_in),
      .v1_base         (v1_base),
      .v1_ea           (v1_ea),
      .v1_eb           (v1_eb),
      .v2_base         (v2_base),
      .v2_ea           (v2_ea),
      .v2_eb           (v2_eb),
      .a1_ea           (a1_ea),
      .a1_eb           (a1_eb),
      .a2_ea           (a2_ea),
      .a2_eb           (a2_eb),
      .r1_ref          (r1_ref),
      .r1_refn         (r1_refn),
      .r2_ref          (r2_ref),
      .r2_refn         (r2_refn),
      .use_v           (use_v),
      .use_a           (use_a),
      .use_r           (use_r),
      .integrator_reset(integrator_reset),
      .dem_a           (dem_a),
      .trim_code       (trim_code),
      .bitstream       (bitstream),
      .busy            (conversion_busy),
      .done            (done),
      .count           (count)
  );

  trim_seq sequencer (
      .clk             (clk),
      .rst_n           (rst_n),
      .trim_start      (trim_request),
      .conversion_done (done),
      .count           (count),
      .conversion_start(trim_conversion_start),
      .conversion_mode (trim_conversion_mode),
      .code_load       (trim_code_load),
      .code            (trim_code_value),
      .heat_en         (heat_en),
      .busy            (trim_busy),
      .trim_done       (trim_done),
      .trim_fail       (trim_fail)
  );

  assign busy = conversion_busy || trim_busy;

endmodule
