// Conversion control of ilotrim: DEM rotation, packet selects, chopped halves and counters.

module ilotrim_ctrl (
    input  logic        clk,          // rises with PH1, after the comparator has decided
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,         // 0: 1024 cycles, 1: 8192 cycles
    input  logic [1:0]  mode,         // MODE_CONVERT, MODE_TRIM_V, MODE_TRIM_T
    input  logic        comparator,   // Q of the comparator, decided at the end of phase 2
    input  logic        trim_load,
    input  logic [5:0]  trim_in,

    // sampler input-plate selects, phase 1 and phase 2
    output logic        v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb,
    output logic        a1_ea, a1_eb, a2_ea, a2_eb,
    output logic        r1_ref, r1_refn, r2_ref, r2_refn,
    output logic        use_v, use_a, use_r,
    output logic        integrator_reset,
    output logic [5:0]  dem_a,        // 1: unit source to PNP A
    output logic [5:0]  trim_code,

    output logic        bitstream,
    output logic        busy,
    output logic        done,
    output logic [17:0] count         // ones of both halves in half counts, plus each half's residue sign
);

  localparam logic [1:0] MODE_CONVERT = 2'd0;
  localparam logic [1:0] MODE_TRIM_V  = 2'd1;
  localparam logic [1:0] MODE_TRIM_T  = 2'd2;
  localparam logic [3:0] DEM_STATES   = 4'd12;
  localparam logic [5:0] TRIM_MID     = 6'd32;

  typedef enum logic [1:0] {IDLE, RESET_HALF, INTEGRATE} state_t;

  state_t      state;
  logic        chop;                  // second half: packets and comparator sense inverted
  logic [15:0] cycle;                 // integrating cycles done in this half
  logic [15:0] half_length;
  logic [1:0]  active_mode;
  logic        active_fine;
  logic [16:0] ones;
  logic        first_residue;         // decision on the first half's final residue
  logic        packet;                // packet of the current cycle: 1 selects the bs = 1 packet
  logic        charge;                // 0 during a reset cycle: no input plate moves in phase 2
  logic [3:0]  pointer_dvbe;          // DEM state for delta-VBE packets
  logic [3:0]  pointer_vbe;           // DEM state for VBE packets
  logic [3:0]  dem_state;

  // HALF LENGTH
  always_comb begin
    if (active_mode != MODE_CONVERT) half_length = 16'd32768;
    else if (active_fine)            half_length = 16'd4096;
    else                             half_length = 16'd512;
  end

  logic decision;
  assign decision = comparator ^ chop;

  // PACKET TYPE: does this cycle's packet use the delta-VBE pair
  function automatic logic uses_dvbe(input logic [1:0] m, input logic p);
    case (m)
      MODE_TRIM_V: uses_dvbe = 1'b0;
      MODE_TRIM_T: uses_dvbe = 1'b1;
      default:     uses_dvbe = ~p;
    endcase
  endfunction

  function automatic logic [3:0] next_dem(input logic [3:0] s);
    next_dem = (s == DEM_STATES - 1) ? 4'd0 : s + 4'd1;
  endfunction

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      chop         <= 1'b0;
      cycle        <= '0;
      active_mode  <= MODE_CONVERT;
      active_fine  <= 1'b0;
      ones         <= '0;
      first_residue <= 1'b0;
      packet       <= 1'b0;
      charge       <= 1'b0;
      pointer_dvbe <= '0;
      pointer_vbe  <= '0;
      dem_state    <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
      trim_code    <= TRIM_MID;
    end else begin
      if (trim_load && !busy) trim_code <= trim_in;

      case (state)
        IDLE: begin
          charge <= 1'b0;
          if (start) begin
            state        <= RESET_HALF;
            active_mode  <= (mode == 2'd3) ? MODE_CONVERT : mode;
            active_fine  <= fine;
            chop         <= 1'b0;
            ones         <= '0;
            first_residue <= 1'b0;
            pointer_dvbe <= '0;
            pointer_vbe  <= '0;
            busy         <= 1'b1;
            done         <= 1'b0;
          end
        end

        RESET_HALF: begin
          // first integrating cycle takes the bs = 0 packet
          state  <= INTEGRATE;
          cycle  <= 16'd1;
          packet <= 1'b0;
          charge <= 1'b1;
          if (uses_dvbe(active_mode, 1'b0)) begin
            dem_state    <= pointer_dvbe;
            pointer_dvbe <= next_dem(pointer_dvbe);
          end else begin
            dem_state   <= pointer_vbe;
            pointer_vbe <= next_dem(pointer_vbe);
          end
        end

        INTEGRATE: begin
          if (cycle == half_length) begin
            // decision on the final residue counts as half a one
            if (!chop) first_residue <= decision;
            charge        <= 1'b0;
            if (chop) begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
              count <= {ones, 1'b0} + decision + first_residue;
            end else begin
              state <= RESET_HALF;
              chop  <= 1'b1;
            end
          end else begin
            cycle  <= cycle + 16'd1;
            packet <= decision;
            ones   <= ones + decision;
            if (uses_dvbe(active_mode, decision)) begin
              dem_state    <= pointer_dvbe;
              pointer_dvbe <= next_dem(pointer_dvbe);
            end else begin
              dem_state   <= pointer_vbe;
              pointer_vbe <= next_dem(pointer_vbe);
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign integrator_reset = (state == RESET_HALF) || (state == IDLE);
  assign bitstream        = packet;

  // DEM: unit (s mod 6) alone on PNP A for s < 6, alone on PNP B after
  logic [2:0] single_unit;
  logic       single_on_a;
  assign single_on_a = (dem_state < 4'd6);
  assign single_unit = single_on_a ? dem_state[2:0] : 3'(dem_state - 4'd6);

  always_comb begin
    for (int unit = 0; unit < 6; unit++)
      dem_a[unit] = single_on_a ? (unit == int'(single_unit)) : (unit != int'(single_unit));
  end

  // PACKET SELECTS
  // Each capacitor has two ends X1 and X2. Phase 1 takes X1 (X2 when chopped); phase 2 takes X2 when the
  // packet moves the capacitor, else it stays where phase 1 left it.
  // C_V's and C_R's plates couple to each other in the array, so both top plates switch in every mode and
  // each capacitor passes the same charge per packet in the trims as in a conversion. The one that the mode
  // does not move keeps its bottom plate on a quiet level in both phases: C_V on BASE in trim T, C_R on
  // VREFN in a conversion. C_A stays out of trim V, top plate on VCM and bottom plate open, because EA and
  // EB step with the DEM state and C_A is 1.6 pF.
  logic use_a_mode, park_v, park_r;
  logic move_v, move_a, move_r;

  always_comb begin
    use_a_mode = (active_mode != MODE_TRIM_V);
    park_v     = (active_mode == MODE_TRIM_T);
    park_r     = (active_mode == MODE_CONVERT);
    case (active_mode)
      MODE_TRIM_V: begin move_v = charge;           move_a = 1'b0;              move_r = charge & packet; end
      MODE_TRIM_T: begin move_v = 1'b0;             move_a = charge;            move_r = charge & packet; end
      default:     begin move_v = charge & packet;  move_a = charge & ~packet;  move_r = 1'b0;            end
    endcase
  end

  logic phase1_end2, v_phase2_end2, a_phase2_end2, r_phase2_end2;
  assign phase1_end2   = chop;
  assign v_phase2_end2 = move_v ^ chop;
  assign a_phase2_end2 = move_a ^ chop;
  assign r_phase2_end2 = move_r ^ chop;

  // C_V ends: convert X1 = BASE, X2 = low emitter; trim V the reverse
  logic v_x1_is_base;
  assign v_x1_is_base = (active_mode == MODE_CONVERT);

  function automatic logic [2:0] v_node(input logic end2, input logic x1_is_base, input logic low_on_a);
    // {base, ea, eb}
    logic at_base;
    at_base = end2 ? ~x1_is_base : x1_is_base;
    if (at_base) v_node = 3'b100;
    else         v_node = low_on_a ? 3'b010 : 3'b001;
  endfunction

  // C_A ends: X1 = high emitter, X2 = low emitter
  function automatic logic [1:0] a_node(input logic end2, input logic low_on_a);
    // {ea, eb}
    logic at_a;
    at_a = end2 ? low_on_a : ~low_on_a;
    a_node = at_a ? 2'b10 : 2'b01;
  endfunction

  always_comb begin
    {v1_base, v1_ea, v1_eb} = park_v ? 3'b100 : v_node(phase1_end2, v_x1_is_base, single_on_a);
    {v2_base, v2_ea, v2_eb} = park_v ? 3'b100 : v_node(v_phase2_end2, v_x1_is_base, single_on_a);
    {a1_ea, a1_eb}          = use_a_mode ? a_node(phase1_end2, single_on_a) : 2'b00;
    {a2_ea, a2_eb}          = use_a_mode ? a_node(a_phase2_end2, single_on_a) : 2'b00;
    // C_R ends: X1 = VREFN, X2 = VREF
    {r1_ref, r1_refn}       = (!park_r && phase1_end2)   ? 2'b10 : 2'b01;
    {r2_ref, r2_refn}       = (!park_r && r_phase2_end2) ? 2'b10 : 2'b01;
    use_v = busy;
    use_a = use_a_mode && busy;
    use_r = busy;
  end

endmodule
