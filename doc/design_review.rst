Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the specification alone. Each
finding below is a failing case worked through the plan, with its fix and the run that covers it. Runs
marked pending are listed in ``signoff/pending`` until they exist.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One W3p40L3p40 per side at 1 uA wants alpha near 13 for a flat VBE + alpha dVBE between 27 and
       67 C, so the trim code clamps to 0 at every corner.
     - critical
     - Each PNP is several W3p40L3p40 in parallel; the count is set from the typical core bench so the
       typical code lands in 32 +- 8.
     - ``core`` bench, ``alpha_chord`` and ``typical_code`` at every corner
   * - 2
     - Heater current of 0.1 to 0.2 A returning in VSS shifts the references by about 1 mV at the
       heated point only, moving alpha by 1.3 to 1.9 %.
     - critical
     - Heater on its own pins VHEAT and HEATN; VREF sampled against VREFN, VBE against the base tap.
     - ``heater`` bench: X_V and X_T over 128 cycles, heater off and on
   * - 3
     - The trimmed-error budget summed to 2.0 to 3.0 C against 1.5 C.
     - critical
     - Density cut, second-order readout term, A and B fitted at the exact alpha, leakage held to
       0.05 % of I_u, the locked row held in fine mode.
     - ``model`` rows trimmed_error and trimmed_error_stretch
   * - 4
     - The chord alpha moves 0.066 % per kelvin of the trim ambient.
     - major
     - Trim at 27 C at every corner; the datasheet states the error of a 27 +- 2 C window.
     - ``model`` trims at 27 C
   * - 5
     - A heater that did not heat still writes a code, up to 9 C wrong at 110 C.
     - major
     - The code is written only if X2T - X1T >= 1700, X1V - X2V > 0 and the code is in 0 to 63;
       otherwise it stays at 32 and TRIM_FAIL is asserted.
     - ``tests/test_trim_rtl.py`` trims with no and with a negative rise (TRIM_FAIL, code 32); the
       floor of 1700 was later replaced by the rise window of finding 22
   * - 6
     - Offset charge is alpha Vos on a dVBE packet and Vos on a VBE packet, so chopping leaves a
       residue: -1.07 C at 5 mV of OTA offset.
     - major
     - Every capacitor of a mode has its top plate switched every cycle; only its bottom plate follows
       the bitstream.
     - ``tests/rtl/ctrl_tb.sv`` with a constant offset charge (ideal integrator). ``make mismatch-loop``
       (recorded) shows the unchopped offset on transistors, about 10 counts in 128 cycles;
       ``make mismatch-conversion`` (recorded) shows two chopped conversions within 4 half counts of
       the nominal one
   * - 7
     - The dVBE ratio row held about zero would read the model card's systematic 1.6 % excess.
     - major
     - The row is held on the spread of the mismatch run, as one sigma of at most 0.05 % (finding 15).
     - ``dem`` bench, row dvbe_ratio_error
   * - 8
     - The logic in kit cells inside the transistor transient costs about 50 s a cycle.
     - major
     - ``idd`` takes analog current from the transient and the logic's power from OpenSTA on the
       synthesised netlist with Icarus activity.
     - ``idd`` bench, row supply_current
   * - 9
     - The trim LSB of 1.8 fF is below the smallest drawable MIM capacitor.
     - minor
     - The LSB is two 3.9 fF capacitors in series, with the middle node cleared at reset.
     - ``cir/sampler.sp``; DRC once drawn (pending)
   * - 10
     - Emitter switch leakage of 0.2 % of I_u at 110 C raises dVBE by about 0.1 %.
     - minor
     - Emitter switches keep their total leakage under 0.6 nA at the fast corner.
     - ``core`` bench, ``leak_na`` at the fast corner

Second review of the plan
-------------------------

A second reading of the plan and the specification, without simulation, gave four more cases. Each was
worked against what is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With no offset the second chopped half mirrors the first, so COUNT is always even and the
       fast-mode reading moves in steps of two counts (1.22 C).
     - major
     - The comparator's decision on each half's final residue is added to COUNT as half a count, so
       COUNT is kept in half counts (18 bits) and mu = COUNT / (2 N). With mirrored halves the ones alone
       step COUNT by four; the residue decisions fill in every second step, so mu resolves one count.
       The step is to be measured as the widest temperature interval over which COUNT stays constant.
     - ``tests/rtl/ctrl_tb.sv``, half-count sweep (fails when the residue decisions are left out);
       model rows fast_step and fine_step
   * - 12
     - One DEM pointer stepped every cycle locks to the bitstream near mu = 0.5, so dVBE packets see only
       even states and unit mismatch is not averaged.
     - major
     - Two pointers, one advanced only by dVBE packets and one only by VBE packets; each packet takes
       its own pointer's state.
     - ``tests/rtl/ctrl_tb.sv`` checks that each packet type visits the twelve states evenly; a model
       sweep around mu = 0.5 with mismatched units is pending with the model
   * - 13
     - The die drifts between X2V and X2T, so the trim equation mixes temperatures and a wrong code
       is accepted.
     - major
     - Convert V, T, V at each trim point, use the mean of the two V counts, and assert TRIM_FAIL when
       they differ by more than 10 counts; the trim bench gets a drifting die.
     - ``tests/test_trim_rtl.py``: V pairs 20 and 21 half counts apart at each point, and a heated pair
       300 ones apart; the model's trim on a die drifting with a 1 s constant fails at every corner
   * - 14
     - The trim modes, C_R and the VREF switches never run on transistors, so a packet sign error in
       trim V or trim T passes every row.
     - major
     - The ``loop`` bench runs 128 cycles of convert, trim V and trim T on transistors and reports the
       worst count error of the three.
     - ``loop`` bench, row bitstream, and its model_diff over the three modes

Review of the first circuit
---------------------------

The first whole circuit was read as built, with the plan updated for the trim sequence, the model, the
layout and the budgets. Findings 15 to 20 are on the circuit and its runs, and 21 on the trim bank.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The dVBE ratio row was held as 3 sigma, which signoff bounds as mean +- 3 sigma, so the model's
       deterministic 1.18 % mean could never pass, and a project script recomputed the statistic.
     - major
     - The locked row is held as sigma of at most 0.05 %, the specification's 0.15 % as 3 sigma. The
       script is gone. The same row is held on the drawn core alone.
     - ``dem`` row dvbe_ratio_error in ``signoff/ilotrim.toml`` and in ``signoff/core.toml`` (extracted
       core, 40 samples)
   * - 16
     - The OTA's tail (m=16) and folding sinks (m=11) drew one mismatch sample per group, which
       overstates the group's offset by up to 4 times. The unchopped 128-cycle loop spread by 10.4
       counts (sigma).
     - major
     - Every unit of the tail and the sinks is its own instance. No other device whose matching sets a
       figure used m. The same loop then spread by 4.0 counts in convert and 3.5 in trim T.
     - ``make mismatch-loop``, both records in ``doc/runs``
   * - 17
     - Trapezoidal integration rings point to point in the whole-circuit transients, which costs time
       points and puts about 2 mV of alternation on the emitters at the slow corner.
     - minor
     - Tried and not kept for CI: gear gave the same 128-cycle counts within one at tt but took 1.7 times
       the CPU, and a looser charge tolerance halved the CPU but moved the fast convert count by 8.
       Gear is used for the recorded settling run.
     - ``doc/runs/integration.rst``
   * - 18
     - CI would not fit a 2-core machine once the rest is built.
     - major
     - CPU and wall time of the clean-clone CI run are measured and stated in the README against the
       budgets of 150 CPU-minutes and 45 minutes on 8 cores, with ``.ci/run`` printing both.
     - ``.ci/run``; README: 135 CPU-minutes and 57 minutes in the last clean-clone run, so the wall
       time and the conversion's 25 minutes are missed (listed in ``signoff/pending``)
   * - 19
     - The mismatch conversion's error is not split into the front end's share and the modulator's
       residue.
     - major
     - The conversion bench prints the ratio its own sampled VBE and dVBE predict at the code's alpha
       and the residue in half counts; six fixed-seed samples are recorded.
     - ``make mismatch-conversion``, recorded: first +1.9 to +3.8 half counts in all six samples. The
       trace (``doc/runs/residue-trace.rst``) found the ideal loop's bias of about one half count, now
       removed in the readout, and VCM left unsettled at the sampling instant by the packet that came
       before, now held by a four-unit follower with a held gate; after both the six residues lie
       within -0.62 to +0.87 half count
   * - 20
     - The VBE packet's settling is shown only at tt.
     - minor
     - The loop bench prints the single-unit emitter's error at the end of phase 2 of VBE packets,
       against its unloaded value in phase 1.
     - ``make settling-slow``, recorded: 0.0095 mV at the slow corner with gear integration
   * - 21
     - The kit's MIM edge gives the bank's small squares more than their share, so code 31 lay above
       code 32 at every corner and C_A(32)/C_V moved with the capacitor corner.
     - major
     - Every bit is made of one small square size, and the fixed part is sized so that it and bit 5
       carry the unit's edge share. Single squares sized with the edge term, as first proposed, held
       alpha(32) but gave a DNL of -1.02 step at slow, at code 32.
     - ``bank`` bench, ``make bank-corners``: DNL within 0.12 step and alpha(32) within 0.014 % of tt

Review of the updated plan
--------------------------

The plan's trim sequence and logic were read again with the built core's figures (about 111 ones per
kelvin in X_V and X_T at every corner). Two of its findings are on the trim sequencer and two on the model.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A heater at 1.27 V rises about 20 C, X2T - X1T is 2216 ones, above the floor of 1700, so the
       code is written and the part reads 1.6 C off. Past 47 C a 24-bit dividend overflows.
     - major
     - dT must lie within the counts of the specified 35 to 45 C rise, and the divider is 28 bits. The
       window was first 3880 to 4990 ones (7760 to 9980 half counts). The model's 35 C trim at tt gave
       7759 and failed, so the window is 34 to 46 C, 7540 to 10200 half counts (``doc/notes.rst``).
     - ``tests/test_trim_rtl.py`` and ``tests/test_trim_reference.py``: 20 and 60 C rises fail, and
       7539, 7540, 10200 and 10201 half counts fall on the right side of the window; the logic bench
       (``rtl``) trims the model at 35, 40, 45, 20 and 60 C and with no rise
   * - 23
     - Three trims are 2.75 million cycles and a fine step found by a 0.01 C sweep is 90 million, while
       Icarus ran the control logic at about 8,000 cycles a second, so the model bench would take hours.
     - major
     - Steps are found by bisecting the temperatures where COUNT changes, and the long records run under
       Verilator.
     - ``model`` bench, which prints its CPU: 180, 157 and 248 s at tt, slow and fast on a shared
       machine (``make model-plots``), about 18 million model cycles each; 15 at tt once each sweep ran
       only once
   * - 24
     - With mirrored halves COUNT moves in whole counts and COUNT/(2N) - mu spans about one count,
       0.09 C in fine mode against the 0.04 C first budgeted.
     - minor
     - The readout removes the bias, mu = (COUNT - 2)/(2N - 2), and the budget carries a whole count.
     - ``model`` bench: ``count_bias.txt`` in its run folder, span 1.04, 0.87 and 0.98 counts at tt,
       slow and fast; rows fine_step and fast_step
   * - 25
     - dV = 4803 and dT = 4800 ones give 800.5. Python's round() gives code 32 and a divider that rounds
       half up gives 33.
     - minor
     - One integer rule in the logic and in Python, floor((800 dV2 + dT) / (2 dT)) - 768.
     - the tie case (code 33) and the case one half count below it (code 32) in both test files and in
       the logic bench (``rtl``), which the planted rounding fault fails

Review of the built specification
---------------------------------

The landed design was run from a clean clone and read again: circuits and benches, the model, the logic
and the flow, and the open rows of the pending list. Three whole-circuit conversions were run at points
that no bench used, and the trim was tried against a saturation-current spread that the kit's models lack.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A trim that fails at a required rise leaves code 32, whose worst fine error at tt (0.22 C) meets
       both trimmed-error rows, and no row held the trim's fail flags.
     - major
     - A failed trim at 35, 40 or 45 C, or a drifting trim that passes, is an error of the model bench,
       which then prints no trimmed figure. code_mismatch compares code and fail together.
     - ``model`` at every corner, which exits with no trimmed figure on a failed required trim; the logic bench (``rtl``) trims at 35, 40, 45 C and on a drifting die; the planted fault ``trim_window_narrowed`` (36 to 44 C in the logic and in its Python reference), which fails the 35 and 45 C trims of ``rtl``
   * - 27
     - An operating point that fell back to ngspice's 10 us transient stopped inside the bias start-up
       (25 to 60 us): three of twenty model mismatch samples read delta-VBE 2.7 % below PTAT, and the
       fast front-end table fell back at 10 C.
     - major
     - Every deck whose operating point runs through the bias block sets a transient fallback of at
       least 200 us, and a point that fell back is kept only with delta-VBE within 0.05 % of PTAT.
     - ``make model-mismatch``, all 20 samples ran (``doc/runs/model-mismatch.txt``); ``model`` at fast (``frontend_fallbacks``: 12 points at 10 C fell back and settled within 0.003 %); the fallback tests in ``tests/test_model.py`` and ``tests/test_post.py``
   * - 28
     - The comparator threshold deck crossed the latch's regeneration in 0.2 ns steps and read +33.4 mV
       at fast, against +0.2 mV with 20 ps steps.
     - major
     - The threshold deck runs with a 20 ps maximum step, and the fast figures are rerun.
     - ``model`` at fast: ``comparator_threshold_mv`` +0.195, the same as with 20 ps throughout (``doc/runs/model-corners.txt``)
   * - 29
     - At ss, 1.62 V and 0 C PCASC sits at 0.05 V, the cascode is out of saturation and the DEM switches
       are saturated devices; at ss and 110 C the unit itself is out of saturation.
     - major
     - PCASC from a leg that tracks the unit's saturation voltage, switches with the gate drive or
       threshold they need, and the front-end bench printing vds - vdsat of each device in the stack.
     - ``make core-corners`` (slow: unit 0.156, cascode 0.254, switch 0.218 V over 0 to 110 C) and
       ``make crossed`` (rows ``unit_headroom``, ``cascode_headroom`` and ``switch_headroom`` at slow and
       slow_hot, least 0.153 V), extracted core; the switch figure is vdsat - vds, since a switch must
       stay in triode
   * - 30
     - The model is tied to the transistors by 128-cycle counts (4.7 C a count) and by one conversion at
       tt and 27 C.
     - major
     - Whole-circuit conversions at slow 0 C, fast 0 and 110 C and tt 60 C, each against its own front
       end and the model's COUNT, once the sampler and OTA are drawn.
     - ``make conversion-sweep`` (``doc/runs/conversion-sweep.rst``), drawn blocks extracted, TRTOL 1
       and 0.5 alike: model within one half count at all four points, residue -1.37 at slow, 0 C
       (pending); CI's TRTOL 7 misreads that point by six half counts
   * - 31
     - The OTA bench parked OUT at VDD/2 with an ideal VCM and NBIAS and C_int straight to the summing
       node, and the bias and start-up benches loaded NBIAS with 0.5 pF and one gate.
     - minor
     - The OTA bench servoes OUT to the bias block's own VMID with the real VCM and NBIAS and the
       in-loop switch before C_int. The bias and start-up benches load NBIAS with the OTA itself.
     - ``ota`` at every corner (78.55 dB and 71.5 deg at slow and 0 C, OUT within 0.1 mV of VMID),
       ``bias`` and ``startup`` at every corner
   * - 32
     - The comparator was strobed one gate before the top plates opened, so its first kick reached the
       summing node while C_A and C_V were still on it.
     - minor
     - The comparator is strobed by a NAND of the three integrator top-plate gates, buffered, so it fires only after every plate in use has opened (0.22 ns after the last gate falls at tt, 35.7 ns before PH1). The strobe and the regeneration are crossed with a burst of breakpoints every 100 ps for 2.5 ns from each clock rise, so no step across them exceeds 53 ps at any corner; the first burst, which followed the strobe, began only after one long step across it.
     - ``drivers`` bench (``strobe_after_plates_ns``, ``strobe_to_ph1_ns``); ``make decisions`` (``doc/runs/decisions.rst``): no wrong decision in the first 60 us of the tt conversion at CI's settings against the reference; the conversion bench's ``decisions_off_threshold`` over all its decisions; ``loop`` at three corners (model_diff +1 at each)
   * - 33
     - The trim's own error dominates once the spread is corrected: 0.10 C at a 40 C rise, 0.4 to 0.5 C
       at 35 or 45 C.
     - major (performance)
     - A trim mode that corrects its code by the measured rise.
     - later work: the rise-corrected trim

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Power-down as first planned left the start-up leg on, which senses NBIAS low and would draw 36 to
       68 uA through each pull-down in standby.
     - major
     - The start-up leg is cut in standby and released with the enable, and the wait after enable comes
       from a start-up-from-standby run at three corners.
     - later work: power-down
   * - 35
     - A rise correction applied to a rounded code rounds twice, and a plain 63 plus a correction wraps.
     - major
     - Four fraction bits from the divider, one rounding, the validity rule on the corrected code.
     - later work: the rise-corrected trim
   * - 36
     - No unit count met alpha(32) = 14.4 with the first rules for the drawn sampler, and the bank bench
       read static coupling as capacitance.
     - major
     - Unit counts and a bridge worked out, settling shown at slow, each capacitor measured as charge
       with its switch closed less open.
     - ``signoff run signoff/sampler.toml`` (SIGNOFF PASS, alpha_32 14.397 to 14.399 on the extracted
       sampler), ``make bank-corners`` (monotonic, step within 0.6 % of its tt value), ``make
       settling-slow`` (-0.011 mV at the end of phase 2, extracted core and sampler)
   * - 37
     - CI used 141 CPU-minutes and 45.7 minutes on a quiet machine (224 and 81 on a slower one), before
       any new block.
     - major
     - The loop bench runs its modes one after another, and CI starts the main configuration first with the rest beside it, sized by ``nproc``. The crossed corners left CI. The conversion's two chopped halves run side by side, the second from the state that the first ends in, checked after both; they read COUNT 1003 as the whole run does (``doc/runs/run-time.rst``). The block benches' operating points start from nodesets and the DEM state is altered instead of reloaded.
     - CI's own timing, in the README and ``doc/runs/run-time.rst``: 42.4 minutes, 209.4 CPU-minutes, ratio 2.98 in the run of 8124a7f; the conversion (35.6 minutes) stays in pending ``run_time`` while over its 30
   * - 38
     - An alert on raw COUNT moves with the trim code and with FINE.
     - major
     - Compare COUNT 800 (FINE ? 1 : 8) with the threshold times (768 + code), on convert-mode results only.
     - later work: the over-temperature alert
   * - 39
     - Between the phases the OTA loop had 45 to 53 degrees of margin, never measured.
     - major
     - Hold capacitor 2 pF, drawn as two squares.
     - ``ota`` in three states, rows ``ota_hold_*`` and ``ota_trim_v_*``, ``make ota-states``
   * - 40
     - The quantization steps in the datasheet and README read as the converter's resolution, but hold
       only at the comparator bench's threshold.
     - minor
     - One sentence beside each step table says so and points to the running loop's threshold.
     - documents only, no run
   * - 41
     - The trim and a conversion saw different C_V and C_R, because unused plates floated beside coupled ones.
     - major
     - C_V's and C_R's top plates switch in every mode, unused bottom plates parked, TR bar shielded.
     - ``make bank-corners``, ``make model-plots``
