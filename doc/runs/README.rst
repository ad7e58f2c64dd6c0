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
   * - ``core-corners.txt``
     - ``make core-corners``
     - alpha_chord and the typical code at tt, slow and fast, and the emitter leakage (leak_na, about
       0.05 nA at the fast corner against the 0.6 nA budget), extracted core. The figures equal those
       of the schematic run before it to the fourth digit
   * - ``bank-corners.txt``
     - ``make bank-corners``
     - C_A(code)/C_V at every code at tt, slow and fast, with alpha_32, its error against 14.4, the mean
       step against 1/800 of alpha_32 and the worst DNL and INL, on the extracted sampler, each
       capacitor taken as the charge it moves with its emitter switch closed less that with its bottom
       plate parked. The tool's summary line stops after 25 codes, and the deck's own lines follow it
   * - ``settling-slow.txt``
     - ``make settling-slow``
     - the loop bench at slow with gear integration, extracted core and sampler: vbe_settling_mv is the
       single-unit emitter's error at the end of phase 2 of a VBE packet against its unloaded value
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
       slow 1 ms ramp. ``crossed.txt`` predates that change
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
       supply ramp at the slow corner, from the crossed-corner configuration (``sweeps/crossed.toml``, then
       in ``signoff/``), extracted core. Every row is met
       (SIGNOFF PASS), and the figures at each crossing are in the table below. The run on the schematic
       core before it gave the same figures to the digits tabled, in 48 CPU-minutes (2891 s) and 17.5
       minutes on three cores; this one took 61 CPU-minutes and 26 minutes while seven conversions
       shared the machine. Most of it is the ``drivers`` bench, about 5 minutes at each corner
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
     - 74.7
     - 70.1
     - 65.9
     - 66.7
     - 67.6
     - 45
   * - bias loop gain (dB)
     - 59.6
     - 73.2
     - 79.2
     - 77.9
     - 77.2
     -
   * - unit current (uA)
     - 1.478
     - 1.177
     - 0.890
     - 0.878
     - 1.172
     -
   * - start-up settling (us)
     - 31.0
     - 20.8
     - 13.9
     - 23.3
     - 18.5
     - 100
   * - OTA DC gain (dB)
     - 78.7
     - 77.3
     - 78.5
     - 79.1
     - 79.1
     - 72
   * - OTA phase margin (deg)
     - 71.7
     - 74.2
     - 74.1
     - 76.4
     - 72.4
     - 55
   * - OTA settling (ns)
     - 114
     - 130
     - 149
     - 168
     - 121
     -
   * - alpha_chord / typical code
     - 14.37 / 30
     - 14.41 / 32
     - 14.40 / 32
     - 14.39 / 31
     - 14.38 / 31
     - code 24 to 40
   * - emitter leakage (nA)
     - 0.035
     - 0.042
     - 0.005
     - 0.004
     - 0.005
     - 0.6
   * - front-end shift over 1.62 to 1.98 V (C)
     - 0.082
     - 0.009
     - 0.001
     - 0.010
     - 0.017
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
     - 15.7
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
when the ramp ends. Held at zero current until then, it settles in 46.1 us.

At the hot slow crossing the bias op-amp's tail is left 0.10 V, which costs 18 dB of loop gain, and
the drain-range check of the ``bias`` bench puts a unit 60 mV out of saturation at a drain of
VDD - 0.85 V (0.77 V). The emitters sit near 0.5 V at 110 C, well below that drain, and the unit
current moves by 0.06 % over the whole range, so neither is a failure.
