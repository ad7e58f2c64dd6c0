// Real-number model of the front end, sampler, integrator and comparator of ilotrim.

module modulator_model (
    input  logic        clk,
    input  real         die_temp,     // degC
    input  logic        v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb,
    input  logic        a1_ea, a1_eb, a2_ea, a2_eb,
    input  logic        r1_ref, r1_refn, r2_ref, r2_refn,
    input  logic        use_v, use_a, use_r,
    input  logic        integrator_reset,
    input  logic [5:0]  dem_a,
    input  logic [5:0]  trim_code,
    output logic        comparator
);

  localparam int STATES = 12;
  localparam int MAX_TEMPS = 32;

  // BLOCK PARAMETERS
  int  temps;
  real table_temp [MAX_TEMPS];
  real table_node [3][STATES][MAX_TEMPS]; // EA, EB and BASE against VSS
  real alpha      [64];               // C_A(code) / C_V
  real c_r;                           // C_R / C_V
  real c_int;                         // C_int / C_V
  real c_hold;                        // summing node to ground, C_V units
  // Charge onto one capacitor's top plate from another's bottom plate, C_V units; C_V's and C_R's plates
  // couple to each other in the array.
  real coupling_v_to_a, coupling_v_to_r, coupling_a_to_v, coupling_a_to_r, coupling_r_to_v, coupling_r_to_a;
  real ota_gain;                      // V/V
  real ota_offset;                    // INTN - VCM at balance, V
  real v_th;                          // comparator threshold, OUT - VMID, V
  real vref;                          // VREF - VREFN, V

  real u;                             // OUT - VMID, V
  real vea, veb, vbase;
  real cached_temp;
  int  cached_state;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    read_parameters(path);
    u = 0.0;
    cached_temp = -1.0e9;
    cached_state = -1;
    comparator = 1'b0;
  end

  // PARAMETER FILE
  // Every line is a keyword and its numbers, in a fixed order. A wrong keyword, a short line or a
  // missing file stops the run, so a stale or truncated file cannot pass as parameters.
  function automatic int open_checked(input string path);
    int fd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    return fd;
  endfunction

  function automatic real read_value(input int fd, input string key);
    string word;
    real   value;
    int    got;
    got = $fscanf(fd, "%s %f", word, value);
    if (got != 2 || word != key) $fatal(1, "model: expected '%s VALUE', read '%s' (%0d fields)", key, word, got);
    return value;
  endfunction

  task automatic read_parameters(input string path);
    int  fd;
    int  got;
    int  state;
    real temp, ea, eb, base;
    string word;
    fd = open_checked(path);
    temps = int'(read_value(fd, "temperatures"));
    if (temps < 4 || temps > MAX_TEMPS) $fatal(1, "model: %0d temperatures", temps);
    for (int t = 0; t < temps; t++) begin
      for (int s = 0; s < STATES; s++) begin
        got = $fscanf(fd, "%s %f %d %f %f %f", word, temp, state, ea, eb, base);
        if (got != 6 || word != "frontend" || state != s)
          $fatal(1, "model: garbled frontend line %0d of temperature %0d", s, t);
        if (s == 0) table_temp[t] = temp;
        else if (temp != table_temp[t]) $fatal(1, "model: frontend temperatures out of order");
        table_node[0][s][t] = ea;
        table_node[1][s][t] = eb;
        table_node[2][s][t] = base;
      end
      if (t > 0 && table_temp[t] <= table_temp[t-1]) $fatal(1, "model: frontend temperatures not rising");
    end
    for (int code = 0; code < 64; code++) begin
      got = $fscanf(fd, "%s %d %f", word, state, temp);
      if (got != 3 || word != "alpha" || state != code) $fatal(1, "model: garbled alpha line of code %0d", code);
      alpha[code] = temp;
    end
    c_r        = read_value(fd, "c_r");
    c_int      = read_value(fd, "c_int");
    c_hold     = read_value(fd, "c_hold");
    coupling_v_to_a = read_value(fd, "coupling_v_to_a");
    coupling_v_to_r = read_value(fd, "coupling_v_to_r");
    coupling_a_to_v = read_value(fd, "coupling_a_to_v");
    coupling_a_to_r = read_value(fd, "coupling_a_to_r");
    coupling_r_to_v = read_value(fd, "coupling_r_to_v");
    coupling_r_to_a = read_value(fd, "coupling_r_to_a");
    ota_gain   = read_value(fd, "ota_gain");
    ota_offset = read_value(fd, "ota_offset");
    v_th       = read_value(fd, "v_th");
    vref       = read_value(fd, "vref");
    void'(read_value(fd, "end"));
    $fclose(fd);
    if (c_int <= 0.0 || ota_gain <= 1.0 || alpha[32] <= 0.0 || c_r <= 0.0 || vref <= 0.0)
      $fatal(1, "model: a block parameter is out of range");
  endtask

  // FRONT END
  // Four-point Lagrange interpolation over the table, because the heated trim point needs VBE to a few
  // microvolts and a straight line between 10 degC points leaves about 10 uV of curvature.
  function automatic real interpolate(input int node, input int state, input real temp);
    int  first;
    real value, weight;
    first = 0;
    while (first < temps - 4 && temp > table_temp[first + 2]) first++;
    value = 0.0;
    for (int i = first; i < first + 4; i++) begin
      weight = 1.0;
      for (int j = first; j < first + 4; j++)
        if (j != i) weight = weight * (temp - table_temp[j]) / (table_temp[i] - table_temp[j]);
      value = value + weight * table_node[node][state][i];
    end
    return value;
  endfunction

  function automatic int dem_state(input logic [5:0] on_a);
    int ones, lone;
    ones = 0;
    lone = -1;
    for (int unit = 0; unit < 6; unit++) ones += int'(on_a[unit]);
    for (int unit = 0; unit < 6; unit++)
      if (on_a[unit] == (ones == 1)) lone = unit;
    if (ones == 1) return lone;
    if (ones == 5) return 6 + lone;
    return -1;
  endfunction

  // PLATE VOLTAGES
  function automatic real v_plate(input logic base, input logic ea, input logic eb);
    return base ? vbase : (ea ? vea : (eb ? veb : 0.0));
  endfunction

  function automatic real a_plate(input logic ea, input logic eb);
    return ea ? vea : (eb ? veb : 0.0);
  endfunction

  function automatic real r_plate(input logic ref_pin, input logic refn_pin);
    return ref_pin ? vref : 0.0;
  endfunction

  // CHARGE BALANCE OF ONE CYCLE
  // Phase 2 starts at the falling clock edge. Every top plate in use is switched in every cycle, so the
  // offset charge is the same in every cycle and chopping removes it. Each bottom plate's step reaches INTN
  // through its own top plate and through the other top plates in use. An open bottom plate reads 0 V in
  // both phases and so adds nothing.
  real on_v, on_a, on_r, step_v, step_a, step_r, c_a, c_sum, charge, q_os, g;
  int  state;

  always @(negedge clk) begin
    state = dem_state(dem_a);
    if (state < 0) $fatal(1, "model: dem_a %b is no DEM state", dem_a);
    if (die_temp != cached_temp || state != cached_state) begin
      vea   = interpolate(0, state, die_temp);
      veb   = interpolate(1, state, die_temp);
      vbase = interpolate(2, state, die_temp);
      cached_temp  = die_temp;
      cached_state = state;
    end

    if (integrator_reset) begin
      u = 0.0;
    end else begin
      on_v   = use_v ? 1.0 : 0.0;
      on_a   = use_a ? 1.0 : 0.0;
      on_r   = use_r ? 1.0 : 0.0;
      step_v = v_plate(v1_base, v1_ea, v1_eb) - v_plate(v2_base, v2_ea, v2_eb);
      step_a = a_plate(a1_ea, a1_eb) - a_plate(a2_ea, a2_eb);
      step_r = r_plate(r1_ref, r1_refn) - r_plate(r2_ref, r2_refn);
      c_a    = alpha[trim_code];
      c_sum  = on_v + on_a * c_a + on_r * c_r;
      charge = step_v * (on_v + on_a * coupling_v_to_a + on_r * coupling_v_to_r)
             + step_a * (on_a * c_a + on_v * coupling_a_to_v + on_r * coupling_a_to_r)
             + step_r * (on_r * c_r + on_v * coupling_r_to_v + on_a * coupling_r_to_a);
      q_os   = c_sum * ota_offset;
      g      = 1.0 / (1.0 + (c_int + c_hold + c_sum) / (ota_gain * c_int));
      u      = u + g * (charge + q_os) / c_int;
    end
    comparator = (u > v_th);
  end

endmodule
