// First-order die temperature of the heater-assisted trim, one step a clock cycle.

module heater_model (
    input  logic clk,
    input  logic heat_en,
    input  logic settle,       // holds the die at ambient
    input  real  ambient,      // degC
    input  real  rise,         // final rise with the heater on, degC
    input  real  tau,          // s
    output real  die_temp
);

  localparam real PERIOD = 1.0e-6;

  real target;

  always @(posedge clk) begin
    target = ambient + (heat_en ? rise : 0.0);
    if (settle) die_temp <= ambient;
    else        die_temp <= target + (die_temp - target) * $exp(-PERIOD / tau);
  end

endmodule
