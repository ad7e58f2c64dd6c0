Recorded runs
=============

Runs too long for CI, kept as the tool printed them. Each was made with the commit that adds or changes
its file; rerun the make target to renew it. Runs made after the core was drawn simulate its extracted
layout and say so; the others are on the schematic.

.. list-table::
   :header-rows: 1

   * - File
     - Command
     - What it shows
   * - ``conversion-sweep.rst``, ``conversion-sweep.txt``, ``conversion-sweep-tight.txt``
     - ``make conversion-sweep`` (the two text files); the run at TRTOL 7 by hand, as written in the
       record
     - whole 1024-cycle conversions at slow 0 C, fast 0 and 110 C and tt 60 C at TRTOL 1 and 0.5, each
       against its own front end's prediction and the model's COUNT, with the drawn core, sampler and
       OTA extracted: the same COUNT at both tolerances, the model within one half count everywhere, the
       residue within one half count except -1.37 at slow, 0 C; and slow, 0 C at CI's TRTOL 7 (COUNT
       919 against 913)
   * - ``core-corners.txt``
     - ``make core-corners``
     - alpha_chord and the typical code at tt, slow and fast, the emitter leakage (leak_na, 0.032 nA
       at the fast corner against the 0.6 nA budget) and the least headroom of the units, cascodes and
       conducting DEM switches over 0 to 110 C (0.156, 0.254 and 0.218 V at slow), extracted core
   * - ``bank-corners.txt``
     - ``make bank-corners``
     - C_A(code)/C_V at every code at tt, slow and fast, with alpha_32, its error against 14.4, the mean
       step against 1/800 of alpha_32 and the worst DNL and INL, on the extracted sampler, each
       capacitor taken as the charge it moves with its emitter switch closed less that with its bottom
       plate parked. The tool's summary line stops after 25 codes, and the deck's own lines follow it
   * - ``settling-slow.txt``
     - ``make settling-slow``
     - the loop bench at slow with gear integration, extracted core, sampler and OTA: vbe_settling_mv is the
       single-unit emitter's error at the end of phase 2 of a VBE packet against its unloaded value
   * - ``ota-states.txt``
     - ``make ota-states``
     - the OTA bench at tt, slow and fast and at the five crossings, extracted OTA with the bias block as
       a schematic: the loop's phase margin and unity-gain frequency in phase 2 of a conversion
       (``phase_margin_deg``), in phase 2 of trim V (``trim_phase_margin_deg``) and between the phases
       (``hold_phase_margin_deg``)
   * - ``bank-mismatch.txt``
     - ``signoff sim signoff/ilotrim.toml bank --corner tt --samples 6``, by hand
     - the bank bench over six fixed-seed mismatch samples, run to test whether the sampler's own
       capacitor mismatch explains the mismatch conversion's residue. alpha_32 spreads by 0.061 %
       (sigma) with either sign and a mean 0.009 % above nominal, worth about +-0.6 half count of
       COUNT, so it does not explain a residue of +1.9 to +3.8 half counts in every sample
   * - ``offset-probe.rst``
     - by hand, as written there
     - the tt conversion with a known OTA or comparator offset. An OTA offset of +3 or -3 mV raises the
       residue by 2.2 to 3.0 half counts, which matches the mismatch samples
   * - ``run-time.rst``
     - ``signoff sim`` and by hand, as written there
     - where CI's CPU goes by bench and within a conversion cycle, the loop's modes run in turn, the
       conversion's halves run side by side, and the settings tried and not kept
   * - ``residue-trace.rst``
     - by hand, as written there (``tests/cases/residue_trace.py``)
     - the mismatch conversion's residue followed to its causes: the ideal loop's own bias, which the
       readout now removes, and VCM left unsettled at the sampling instant by the kicks of the
       returning bottom plates, with the fixes tried and their runs
   * - ``residue-follower.txt``
     - ``make mismatch-conversion`` in a copy with the second fix of ``residue-trace.rst`` only (a
       four-unit VCM follower without the held gate)
     - kept for the record of that attempt: residues of -1.22 to +2.82 half counts
   * - ``crossed-bias.txt``
     - ``signoff sim signoff/crossed.toml bias``, ``startup`` and ``startup_ramp``, from a copy whose
       ``cir/bias.sp`` is the committed one (it also carried the residue-trace patches, which these
       benches do not read)
     - the bias block's rows at the crossed corners after the VCM follower and its held gate were
       changed: phase margin 66.0 to 74.8 degrees, start-up 14.1 to 29.3 us, and 58.8 us after the
       slow 1 ms ramp. ``crossed.txt`` was rerun after it
   * - ``heater-review.txt``
     - ``make heater-review``
     - ones of 128 trim V and trim T cycles at tt with the heater off and at full current (about
       95 mA), die temperature held, extracted core, with ``ilotrim_digital`` in the benches. Trim V
       reads 68 with the heater off and on, and trim T reads 64 off and 65 on, one count apart, which
       the review allows. The ratio that each run's own sampled voltages predict is 64.575 off and
       64.582 on, so trim T sits near a half count and a small change of the transient moves its ones.
       The same bench with the conversion control alone, at the commit before the digital top, read 68,
       68, 64 and 64 (expected 64.568 on); there a bench source held HEAT_EN high through 1k, and
       with the digital top the bench's level passes an OR gate and the logic's bridge first. The first
       extracted run read 63 in trim T, off and on, before the later circuit changes
   * - ``decisions.rst``, ``decisions.txt``
     - ``signoff sim signoff/ilotrim.toml loop --corner tt`` and ``scripts/decisions.py`` at the CI and
       reference settings (``make decisions`` adds the run without breakpoints); the first version by
       hand as written there, and ``scripts/decisions.py --loop`` for its loop counts; ``signoff sim
       ... loop --corner C`` for the counts with the burst from the clock
     - the comparator's decisions in 60 us of the tt conversion at CI's settings and at reltol 1e-4 with
       XSPICE's own tolerance, with the burst of breakpoints from each clock rise and, in the first
       version, with the burst after the strobe, 50 ps gaps and no breakpoints; the loop counts and time
       points at the three corners for each burst. ``decisions.txt`` is the listing with the burst from
       the clock
   * - ``mismatch-loop.txt``
     - ``make mismatch-loop``
     - the ``loop`` bench over three fixed-seed mismatch samples at tt, with the OTA's tail and folding
       sinks as separate unit instances. The 128 cycles run in the first half alone, so nothing cancels
       the OTA and comparator offsets there. Sigma over the samples: 4.0 counts for ones_convert, 3.5
       for ones_trim_t, 0 for ones_trim_v (68 in every sample) and 2.6 for count_error, whose worst
       sample is 6.4 counts against the 3-count limit. Without mismatch, convert reads 63 ones where the
       grouped record read 62 (count error +0.41 against -0.59), although the OTA's tt figures did not
       move. Made before the start-up change of the bias, which leaves its operating point unchanged
   * - ``mismatch-loop-grouped.txt``
     - ``make mismatch-loop``, before the change
     - the same run with the tail (m=16) and the folding sinks (m=11) as grouped devices, whose copies
       share one mismatch draw and overstate the offset. Sigma: 10.4 counts for ones_convert and
       ones_trim_t, 1 for ones_trim_v and 5.1 for count_error (worst 12.6)
   * - ``mismatch-conversion.txt``
     - ``make mismatch-conversion``
     - the tt conversion at the typical code without mismatch and over six fixed-seed mismatch samples,
       extracted core, each sample's figures after the summary, with the VCM follower and the readout
       of ``residue-trace.rst``. The residue of the readout's mu against the ratio that the run's own
       sampled VBE and dVBE predict is +0.12 half count without mismatch and +0.04, +0.48, +0.84,
       -0.62, +0.87 and +0.24 in the samples; the samples read 27.14 to 27.44 C at 27 C. The first
       run of this file, before those fixes, left +1.9 to +3.8 half counts of COUNT less 2 N ratio; its
       figures are tabled in ``residue-trace.rst``. The run shared the machine with another run of its
       size and took about 75 minutes
   * - ``crossed.txt``
     - ``make crossed``
     - the block benches at five crossings of the specification's ranges and the start-up after a 1 ms
       supply ramp at the slow corner, from the crossed-corner configuration (``sweeps/crossed.toml``),
       extracted core, after the headroom change to the core and the bias block. It ends SIGNOFF FAIL
       on two benches that gave no value at one crossing each, as they do on the commit before that
       change (below); every other row is met, and the figures at each crossing are in the table
       below. It took 61 CPU-minutes and 33 minutes with three jobs on two cores. Most of it is the
       ``drivers`` bench, about 5 minutes at each corner
   * - ``model-corners.txt``
     - ``make model-plots``
     - the model bench at tt, slow and fast (extracted core): trim codes and rises, trimmed and
       untrimmed errors, the trims at an ambient of 25 and 29 C, the steps and the span of the count's
       bias. The same run writes ``doc/model_error.png``
   * - ``model-mismatch.txt``
     - ``make model-mismatch``
     - the model bench over twenty fixed-seed mismatch samples at tt, extracted core: each sample's
       trimmed and untrimmed errors, trim codes, OTA offset and comparator threshold

Crossed corners
---------------

The crossings are ss at 110 C and 1.62 V with low passives, ff at 110 C and 1.62 V, ff at 0 C and
1.98 V (both with typical passives), and tt at 27 C and 1.8 V with high and with low passives. The
hot slow crossing takes low passives because the OTA rows of the main configuration already run the
slow corner's high ones at 110 C, and low ones give the most unit current at the lowest supply. The
figures below were read from the run logs of ``make crossed``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 110 C 1.62 V low
     - ff 110 C 1.62 V
     - ff 0 C 1.98 V
     - tt high
     - tt low
     - Limit
   * - bias loop phase margin (deg)
     - 71.8
     - 69.6
     - 66.3
     - 66.9
     - 67.7
     - 45
   * - bias loop gain (dB)
     - 63.4
     - 73.8
     - 79.2
     - 77.9
     - 77.3
     -
   * - bias op-amp tail voltage (V)
     - 0.099
     - 0.123
     - 0.205
     - 0.177
     - 0.167
     -
   * - unit current (uA)
     - 1.478
     - 1.177
     - 0.890
     - 0.878
     - 1.172
     -
   * - start-up settling (us)
     - 29.0
     - 24.8
     - 12.8
     - 23.3
     - 17.6
     - 100
   * - OTA DC gain (dB)
     - 76.8
     - 77.5
     - 78.1 (no value)
     - 78.6
     - 79.6
     - 72
   * - OTA phase margin (deg)
     - 71.2
     - 73.9
     - 74.1 (no value)
     - 76.0
     - 72.2
     - 55
   * - OTA settling (ns)
     - 157
     - 221
     - 237
     - 268
     - 174
     -
   * - alpha_chord / typical code
     - 14.36 / 30
     - 14.40 / 32
     - 14.41 / 32
     - 14.39 / 31
     - 14.38 / 31
     - code 24 to 40
   * - emitter leakage (nA)
     - 0.019
     - 0.026
     - 0.001
     - 0.001
     - 0.001
     - 0.6
   * - unit headroom, vds - vdsat over 0 to 110 C (V)
     - 0.169
     - 0.179
     - 0.186
     - 0.167
     - 0.178
     - 0.1 at ss
   * - cascode headroom, vds - vdsat over 0 to 110 C (V)
     - 0.153
     - 0.230
     - 0.584
     - 0.446
     - 0.340
     - 0.1 at ss
   * - conducting switch, vdsat - vds over 0 to 110 C (V)
     - 0.216
     - 0.400
     - 0.400
     - 0.311
     - 0.309
     - 0.1 at ss
   * - largest conducting switch drop (mV)
     - 71
     - 30
     - 30
     - 37
     - 48
     -
   * - front-end shift over 1.62 to 1.98 V (C)
     - no value
     - 0.003
     - 0.005
     - 0.001
     - 0.001
     - 0.3
   * - dVBE ratio error over one rotation, no mismatch (%)
     - 1.31
     - 1.29
     - 1.14
     - 1.21
     - 1.15
     -
   * - comparator decision at 1 mV (ns)
     - 1.39
     - 0.96
     - 0.97
     - 1.15
     - 1.15
     -
   * - non-overlap gaps (ns)
     - 17.7
     - 22.3
     - 19.3
     - 25.4
     - 15.6
     - above 0
   * - wrong driver levels out of 14 checks
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - heater current on (mA)
     - 90.4
     - 86.1
     - 102.7
     - 84.8
     - 103.7
     -
   * - heater switch drop (mV)
     - 472
     - 370
     - 256
     - 289
     - 395
     -

After a 1 ms ramp at ss, 0 C and 1.62 V with high passives, the bias follows the supply and is settled
when the ramp ends. Held at zero current until then, it settles in 54.2 us.

The ``core`` bench also ran at the slow corner itself (ss, 1.62 V, high passives, 0 to 110 C) for the
headroom rows: unit 0.156 V, cascode 0.254 V, conducting switch 0.218 V, with a switch drop of at most
56 mV.

At the hot slow crossing the bias op-amp's tail is left 0.10 V, which costs 14 dB of loop gain against
tt (``signoff/pending``, ``doc/notes.rst``). The ``bias`` bench's drain-range check still forces VDD -
0.85 V on a unit with no switch below it, a drain the emitters never reach, so its margins are not the
core's. The core's own are the headroom rows above.

Three rows gave no value. The ``ota`` bench at ff, 0 C and 1.98 V printed its figures (78.1 dB, 74.1
degrees) but ended with ngspice's warning "upper limit 15 should be 14", which signoff takes as a failed
run: its swing search reads one point past its sweep when the high swing edge lies beyond it. The
``supply`` bench at the hot slow crossing lost its operating point at 1.98 V to a transient fallback,
which its post rejects at one temperature. Both happen the same way on the commit before the headroom
change (``signoff sim sweeps/crossed.toml ota --corner fast_cold_high_supply`` and ``supply --corner
slow_hot`` in a copy of it), so the run ends SIGNOFF FAIL on them alone.
