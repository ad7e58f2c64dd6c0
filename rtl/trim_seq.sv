// Heater-assisted trim of the trim code from V, T and V conversions at ambient and at the heated point.

module trim_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_start,          // taken only in IDLE; the top gates it with the conversion's busy
    input  logic        conversion_done,
    input  logic [17:0] count,               // half counts of the last 65536-cycle conversion

    output logic        conversion_start,
    output logic [1:0]  conversion_mode,
    output logic        code_load,
    output logic [5:0]  code,
    output logic        heat_en,
    output logic        busy,
    output logic        trim_done,
    output logic        trim_fail
);

  localparam logic [1:0]  MODE_TRIM_V   = 2'd1;
  localparam logic [1:0]  MODE_TRIM_T   = 2'd2;
  localparam logic [5:0]  TRIM_MID      = 6'd32;
  localparam logic [18:0] RISE_MIN      = 19'd7760;   // 35 C at 222 half counts per kelvin
  localparam logic [18:0] RISE_MAX      = 19'd9980;   // 45 C
  localparam logic [18:0] PAIR_LIMIT    = 19'd20;     // V counts of one point, drift of a still-settling die
  localparam logic [27:0] QUOTIENT_LOW  = 28'd768;    // code 0
  localparam logic [27:0] QUOTIENT_HIGH = 28'd831;    // code 63
  localparam int          WIDTH         = 28;

  typedef enum logic [2:0] {IDLE, START_CONVERSION, WAIT_CONVERSION, HEAT_WAIT, CHECK, DIVIDE, FINISH} state_t;

  // SEQUENCE AND COUNTS
  state_t             state;
  logic [2:0]         step;                  // 0 to 5: V1a, T1, V1b, V2a, T2, V2b
  logic [18:0]        wait_cycles;
  logic [17:0]        v_first;               // first V count of the current point
  logic [17:0]        t_ambient;
  logic [18:0]        v_sum_ambient;
  logic [18:0]        v_sum_heated;
  logic signed [18:0] rise;                  // dT = T2 - T1
  logic               pair_ok_ambient;
  logic               pair_ok_heated;

  // DIVIDER
  logic [WIDTH-1:0]   quotient;              // holds the dividend, shifted out as quotient bits shift in
  logic [15:0]        remainder;
  logic [4:0]         divide_steps;

  // VALIDITY
  logic signed [19:0] dv2;                   // V1a + V1b - V2a - V2b
  logic               rise_ok;
  logic               dv2_positive;
  logic               code_ok;
  logic               valid;

  assign dv2          = signed'({1'b0, v_sum_ambient}) - signed'({1'b0, v_sum_heated});
  assign rise_ok      = (rise >= signed'(RISE_MIN)) && (rise <= signed'(RISE_MAX));
  assign dv2_positive = (dv2 > 20'sd0);
  assign code_ok      = (quotient >= QUOTIENT_LOW) && (quotient <= QUOTIENT_HIGH);
  assign valid        = rise_ok && dv2_positive && pair_ok_ambient && pair_ok_heated && code_ok;

  function automatic logic pair_within(input logic [17:0] first, input logic [17:0] second);
    logic [18:0] difference;
    difference  = (first > second) ? {1'b0, first} - {1'b0, second} : {1'b0, second} - {1'b0, first};
    pair_within = (difference <= PAIR_LIMIT);
  endfunction

  // The dividend 800*dV2 + dT needs 28 bits: dV2 is at most 262144 for counts of 65536-cycle conversions.
  logic [WIDTH-1:0] dividend;
  assign dividend = WIDTH'(dv2) * WIDTH'(800) + WIDTH'(rise);

  // RESTORING STEP
  logic [16:0] shifted;
  logic [16:0] difference;
  assign shifted    = {remainder, quotient[WIDTH-1]};
  assign difference = shifted - {1'b0, rise[14:0], 1'b0};   // 2*dT, at most 19960 inside the window

  // CONVERSION REQUESTS
  assign conversion_start = (state == START_CONVERSION);
  assign conversion_mode  = (step == 3'd1 || step == 3'd4) ? MODE_TRIM_T : MODE_TRIM_V;

  // The code goes to mid-scale with the first conversion and is written only by a valid result.
  assign code_load = (state == START_CONVERSION && step == 3'd0) || (state == FINISH && valid);
  assign code      = (state == FINISH) ? quotient[5:0] : TRIM_MID;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= '0;
      wait_cycles     <= '0;
      v_first         <= '0;
      t_ambient       <= '0;
      v_sum_ambient   <= '0;
      v_sum_heated    <= '0;
      rise            <= '0;
      pair_ok_ambient <= 1'b0;
      pair_ok_heated  <= 1'b0;
      quotient        <= '0;
      remainder       <= '0;
      divide_steps    <= '0;
      heat_en         <= 1'b0;
      busy            <= 1'b0;
      trim_done       <= 1'b0;
      trim_fail       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (trim_start) begin
            state     <= START_CONVERSION;
            step      <= '0;
            busy      <= 1'b1;
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
          end
        end

        START_CONVERSION: state <= WAIT_CONVERSION;

        // done falls with the start, so its first high level here is this conversion's end
        WAIT_CONVERSION: begin
          if (conversion_done) begin
            step  <= step + 3'd1;
            state <= START_CONVERSION;
            case (step)
              3'd0, 3'd3: v_first <= count;
              3'd1:       t_ambient <= count;
              3'd2: begin
                v_sum_ambient   <= {1'b0, v_first} + {1'b0, count};
                pair_ok_ambient <= pair_within(v_first, count);
                heat_en         <= 1'b1;
                wait_cycles     <= '0;
                state           <= HEAT_WAIT;
              end
              3'd4:       rise <= signed'({1'b0, count}) - signed'({1'b0, t_ambient});
              default: begin
                v_sum_heated   <= {1'b0, v_first} + {1'b0, count};
                pair_ok_heated <= pair_within(v_first, count);
                heat_en        <= 1'b0;
                state          <= CHECK;
              end
            endcase
          end
        end

        // 2^19 cycles with the heater on before the heated conversions
        HEAT_WAIT: begin
          wait_cycles <= wait_cycles + 19'd1;
          if (&wait_cycles) state <= START_CONVERSION;
        end

        // A rise outside the window or no fall of V skips the divider, which would divide by a wrong sign.
        CHECK: begin
          quotient     <= dividend;
          remainder    <= '0;
          divide_steps <= '0;
          if (rise_ok && dv2_positive) state <= DIVIDE;
          else                         state <= FINISH;
        end

        DIVIDE: begin
          if (!difference[16]) begin
            remainder <= difference[15:0];
            quotient  <= {quotient[WIDTH-2:0], 1'b1};
          end else begin
            remainder <= shifted[15:0];
            quotient  <= {quotient[WIDTH-2:0], 1'b0};
          end
          divide_steps <= divide_steps + 5'd1;
          if (divide_steps == 5'(WIDTH - 1)) state <= FINISH;
        end

        FINISH: begin
          state     <= IDLE;
          busy      <= 1'b0;
          trim_done <= 1'b1;
          trim_fail <= !valid;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
