// Digital top with one input vector and one 64-bit output in two words, for ngspice d_cosim.
// ngspice's Icarus bridge reports an error whenever the analog solver steps back by more than one
// simulation tick after the logic has advanced. A 100 ns tick is longer than any rejected step (the
// benches limit steps to 50 ns). The bridge advances the logic only in whole ticks, so its outputs reach
// the circuit on the first tick after PH1 rises, about 57 ns into phase 1. A 1 ns tick, which puts them
// with the PH1 edge, moved the tt conversion's COUNT from 1003 to 1006, so the tick stays.
`timescale 100ns / 100ns

module ilotrim_digital_cosim (
    input  logic [14:0] in,
    output logic [31:0] out_high,
    output logic [31:0] out_low
);

  logic v1_base;
  logic v1_ea;
  logic v1_eb;
  logic v2_base;
  logic v2_ea;
  logic v2_eb;
  logic a1_ea;
  logic a1_eb;
  logic a2_ea;
  logic a2_eb;
  logic r1_ref;
  logic r1_refn;
  logic r2_ref;
  logic r2_refn;
  logic use_v;
  logic use_a;
  logic use_r;
  logic integrator_reset;
  logic [5:0] dem_a;
  logic [5:0] trim_code;
  logic heat_en;
  logic bitstream;
  logic busy;
  logic done;
  logic [17:0] count;
  logic trim_done;
  logic trim_fail;

  ilotrim_digital digital (
      .clk             (in[14]),
      .rst_n           (in[13]),
      .start           (in[12]),
      .fine            (in[11]),
      .test_mode       (in[10:9]),
      .comparator      (in[8]),
      .trim_start      (in[7]),
      .trim_load       (in[6]),
      .trim_in         (in[5:0]),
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
      .heat_en         (heat_en),
      .bitstream       (bitstream),
      .busy            (busy),
      .done            (done),
      .count           (count),
      .trim_done       (trim_done),
      .trim_fail       (trim_fail)
  );

  // Nodes map in port order, most significant bit first. The Icarus bridge carries only the low 32 bits of
  // a wider port and hung on a 51-bit one, so the 54 outputs are padded to two 32-bit words.
  always_comb {out_high, out_low} = {v1_base, v1_ea, v1_eb, v2_base, v2_ea, v2_eb, a1_ea, a1_eb, a2_ea, a2_eb, r1_ref, r1_refn, r2_ref, r2_refn, use_v, use_a, use_r, integrator_reset, dem_a, trim_code, heat_en, bitstream, busy, done, count, trim_done, trim_fail, 10'd0};

  // CONVERSION HALVES
  // A bench may run the two chopped halves of a conversion as two simulations. Each half prints the
  // sequencer state that it ends in. With +second_half, the conversion that START begins enters the chopped
  // half at once, in the state given by +pointer_vbe, +pointer_dvbe, +dem_state and +packet, and its bench
  // must check that state against the end of the first half. The ones and the first residue are left at
  // zero, so the bench adds the two halves' counts.
  localparam logic [1:0] RESET_HALF = 2'd1;
  localparam logic [1:0] INTEGRATE  = 2'd2;

  bit second_half;
  bit second_half_entered;
  int start_pointer_vbe;
  int start_pointer_dvbe;
  int start_dem_state;
  int start_packet;

  initial begin
    second_half = $test$plusargs("second_half");
    if (!$value$plusargs("pointer_vbe=%d", start_pointer_vbe)) start_pointer_vbe = 0;
    if (!$value$plusargs("pointer_dvbe=%d", start_pointer_dvbe)) start_pointer_dvbe = 0;
    if (!$value$plusargs("dem_state=%d", start_dem_state)) start_dem_state = 0;
    if (!$value$plusargs("packet=%d", start_packet)) start_packet = 0;
  end

  always @(digital.ctrl.state)
    if (second_half && !second_half_entered && digital.ctrl.state == RESET_HALF) begin
      digital.ctrl.chop         = 1'b1;
      digital.ctrl.pointer_vbe  = 4'(start_pointer_vbe);
      digital.ctrl.pointer_dvbe = 4'(start_pointer_dvbe);
      digital.ctrl.dem_state    = 4'(start_dem_state);
      digital.ctrl.packet       = 1'(start_packet);
      second_half_entered       = 1'b1;
      $display("half_start chop = 1 pointer_vbe = %0d pointer_dvbe = %0d dem_state = %0d packet = %0d",
               digital.ctrl.pointer_vbe, digital.ctrl.pointer_dvbe, digital.ctrl.dem_state, digital.ctrl.packet);
    end

  always @(posedge in[14])
    if (digital.ctrl.state == INTEGRATE && digital.ctrl.cycle == digital.ctrl.half_length)
      $display("half_end chop = %0d ones = %0d decision = %0d pointer_vbe = %0d pointer_dvbe = %0d dem_state = %0d packet = %0d",
               digital.ctrl.chop, digital.ctrl.ones, digital.ctrl.decision, digital.ctrl.pointer_vbe,
               digital.ctrl.pointer_dvbe, digital.ctrl.dem_state, digital.ctrl.packet);

endmodule
