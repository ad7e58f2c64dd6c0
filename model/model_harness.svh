// Signals, clock and instances of a testbench around ilotrim_digital, the modulator model and the heater.

  localparam real TAU_SETTLED = 0.05;         // s, heating time constant of a settled trim

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        fine = 1'b0;
  logic [1:0]  test_mode = 2'd0;
  logic        trim_start = 1'b0;
  logic        trim_load = 1'b0;
  logic [5:0]  trim_in = 6'd32;
  logic        settle = 1'b1;
  real         ambient = 27.0;
  real         rise = 0.0;
  real         tau = TAU_SETTLED;
  real         die_temp;

  logic        v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb;
  logic        a1_ea, a1_eb, a2_ea, a2_eb;
  logic        r1_ref, r1_refn, r2_ref, r2_refn;
  logic        use_v, use_a, use_r;
  logic        integrator_reset;
  logic [5:0]  dem_a;
  logic [5:0]  trim_code;
  logic        bitstream, busy, done, comparator;
  logic [17:0] count;
  logic        heat_en, trim_done, trim_fail;

  always #500 clk = ~clk;

  ilotrim_digital logic_top (.*);

  modulator_model modulator (.*);

  heater_model heater (.*);

  // STIMULUS HELPERS
  // Inputs change on the falling edge, away from the logic's rising edge.
  task automatic cycles(input int number);
    repeat (number) @(negedge clk);
  endtask

  task automatic load_code(input int code);
    trim_in = 6'(code);
    trim_load = 1'b1;
    cycles(1);
    trim_load = 1'b0;
    cycles(1);
  endtask

  // Reset with the die settled at temp and the heater's rise cleared.
  task automatic restart(input real temp);
    rst_n = 1'b0;
    settle = 1'b1;
    ambient = temp;
    rise = 0.0;
    tau = TAU_SETTLED;
    test_mode = 2'd0;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
  endtask
