Comparator decisions in the whole-circuit benches
=================================================

The comparator is strobed from the integrator's top-plate gates: a NAND of the three gates' complements
(V_INT_P, A_INT_P, R_INT_P) and a buffer drive its clock, so the strobe rises only after every plate in
use has left the summing node. At tt the top-plate gates fall about 0.07 ns after PH2E, the strobe rises
0.22 ns after the last of them, and PH1, which clocks the logic, rises 35.7 ns after the strobe
(``signoff sim signoff/ilotrim.toml drivers --corner tt``: ``strobe_after_plates_ns``,
``strobe_to_ph1_ns``; the PH2E edge from the same deck by hand). The old strobe, PH2EB, rose before PH2E
fell.

Every bench that includes ``benches/ilotrim_tb.inc`` (``loop``, ``conversion``, ``idd``, ``heater``)
also includes ``benches/strobe_steps.inc``. An adc_bridge senses the clock at 0.4 V on its rising ramp,
and a gated XSPICE ring drives a dac_bridge that sets a breakpoint every 100 ps for 2.5 ns from there.
After each breakpoint the solver restarts at a tenth of the gap, so the steps stay under about 55 ps
across the strobe and the whole regeneration. The clock's ramp starts a cycle, the first time point past
0.4 V on it lies 0.6 ns into the ramp, and the burst ends 3.1 ns into it.

The strobe reaches half of VDD 1.41 ns (fast), 1.56 ns (tt) and 1.90 ns (slow) after the ramp starts,
and the latch's output stops moving by 2.0, 2.15 and 2.7 ns. Within 0.3 ns before and 0.5 ns after each
strobe the largest step is now 46 to 53 ps at every corner, against 0.21 to 0.49 ns with the first burst,
which followed the strobe itself (first 40 us of the conversion at tt, first 20 us at slow and fast, by
hand from the conversion deck with the clock, strobe, integrator and latch saved).

The first burst began at the first time point past the strobe's rise. That point came after one step that
crossed the clock's edge, the strobe and the regeneration together, so each bit was still made inside one
long trapezoidal step, and it broke down where that step grew to 1.15 ns (``doc/notes.rst``, regeneration
crossed before its breakpoints).

Decisions at CI's settings and at a reference
---------------------------------------------

We ran the first 60 us of the tt conversion (typical code 31, START at 6 us, the reset cycle's strobe at
7.5 us and 52 integrating strobes from 8.5 us) with ``scripts/decisions.py`` at two settings:

* CI: trapezoidal, ``xtrtol=7``, the breakpoints as committed,
* reference: reltol 1e-4, XSPICE's own truncation tolerance (1), no breakpoints.

The integrator output less VMID is read where the rising strobe passes a tenth of VDD, before the tail
conducts. The bit is the comparator's Q 20 ns after the strobe.

=====================================  ==========  ==========  =====  ========  ========  ==========
run                                    highest 0   lowest 1    wrong  accepted  rejected  Newton
                                       (mV)        (mV)               points    points    iterations
=====================================  ==========  ==========  =====  ========  ========  ==========
CI                                     15.195      17.488      0      14395     1940      70772
reference                              15.670      18.426      0      59004     23917     308134
CI with the first burst (earlier run)  12.965      15.884      0      9240      2039      59840
CI without breakpoints (earlier run)   85.489      -21.150     17     7453      2056      54937
=====================================  ==========  ==========  =====  ========  ========  ==========

"Highest 0" and "lowest 1" are OUT − VMID over each run's integrating decisions. One threshold between
15.67 and 17.49 mV separates every decision of the CI run and of the reference, so the two decide the
same bit wherever the integrator is more than 1 mV from it. The last two rows are the runs of the first
version of this record. The reference, which has no breakpoints, was run again and gave the same
decisions and counts as then. The burst costs 18 % more Newton iterations than the first one and 29 % more than no
breakpoints. The reference took 5.1 times CI's points (accepted and rejected) and 4.4 times its
iterations.

The decisions nearest the threshold, in mV of OUT − VMID with the bit:

===========  ==========  ==========
strobe (us)  CI          reference
===========  ==========  ==========
34.5         +24.94, 1   +21.32, 1
36.5         +22.46, 1   +18.43, 1
38.5         +20.20, 1   +15.67, 0
40.5         +17.49, 1   +12.76, 0
42.5         +15.20, 0   +9.79, 0
===========  ==========  ==========

From 38.5 us on the two runs follow different bitstreams, as they may once a decision lies within a few
mV of the threshold; each is still separated by the same threshold. The full listing is
``decisions.txt``.

The threshold sits about 16 mV of OUT − VMID above zero in the circuit, where the comparator bench reads
it near zero. At tt OUT − VMID moves by about 30 mV within 0.1 ns of the strobe, as the latch's kick
reaches OUT and VMID through different impedances; this record does not separate the causes. A constant threshold is cancelled in COUNT by the
chopping, as the other offsets are.

``make decisions`` runs the ``loop`` bench at tt, which supplies the netlists, and then
``scripts/decisions.py`` at the CI, no-breakpoint and reference settings. For this record the loop run
and the CI and reference settings were run (``decisions.txt``), not the no-breakpoint one.

Loop counts
-----------

Ones of the ``loop`` bench's three decks (convert, trim V, trim T) before the strobe and breakpoint
change (commit 8bf60a4) and after it, run with ``scripts/decisions.py --loop`` on the header and cell
netlists of ``signoff sim signoff/ilotrim.toml loop --corner C``. That mode writes the bench's own decks with
``rusage all`` added and reads the ones with the bench's own code, so they are the bench's counts.

========  ============  ============  =================================================================
corner    before        after         time points and Newton iterations of the three runs, before → after
========  ============  ============  =================================================================
tt        62, 68, 64    62, 67, 64    accepted 51778 → 66427, rejected 14116 → 13785,
                                      iterations 378756 → 420022 (+10.9 %), analysis 2041 → 2353 s
slow      56, 73, 59    57, 73, 59    accepted 48735 → 63128, rejected 14102 → 14007,
                                      iterations 363631 → 412616 (+13.5 %), analysis 3191 → 3358 s
fast      80, 49, 83    80, 49, 83    accepted 54543 → 69575, rejected 15735 → 16016,
                                      iterations 400214 → 446630 (+11.6 %), analysis 3425 → 3711 s
========  ============  ============  =================================================================

At tt trim V moved from 68 to 67 against 67.48 expected from the run's own sampled voltages (count
error +0.52 before, −0.48 after), and at slow convert moved from 56 to 57 against 56.98 (−0.98 before,
+0.02 after). Nothing else moved. The breakpoints add about 37 accepted points to each of the 131
strobes of a loop run at tt, and 11 to 14 % to the Newton iterations at the three corners. The analysis
seconds are CPU time on a shared machine, the before and after runs of a corner under similar loads.

With the burst timed from the clock (``signoff sim signoff/ilotrim.toml loop --corner C``, one core each,
three modes in turn; ones as convert, trim V, trim T):

========  ============  =====================  ==========================================================
corner    ones          count error, model     time points and Newton iterations of the three runs,
                        difference             first burst → burst from the clock
========  ============  =====================  ==========================================================
tt        63, 67, 65    0.479, +1              accepted 66427 → 99554, iterations 420022 → 494126 (+17.6 %)
slow      57, 73, 59    0.342, +1              accepted 63128 → 95680, iterations 412616 → 487844 (+18.2 %)
fast      80, 49, 83    0.442, +1              accepted 69575 → 103493, iterations 446630 → 510085 (+14.2 %)
========  ============  =====================  ==========================================================

At tt convert moved from 62 to 63 against 62.59 expected and trim T from 64 to 65 against 64.57; the
model reads 63, 68 and 65 there. Slow and fast kept their ones.

With the extracted OTA (``signoff sim signoff/ilotrim.toml loop --corner tt``, one core, three modes in
turn), the ones and the model stay where they were with the OTA's schematic (``decisions.txt``):

==========================  ====================  ====================
figure at tt                OTA schematic         OTA extracted
==========================  ====================  ====================
ones                        63, 67, 65            63, 67, 65
expected ones               62.59, 67.479, 64.57  62.598, 67.479, 64.587
count error, model diff.    0.479, +1             0.479, +1
accepted points             99554                 99448
Newton iterations           494126                499561 (+1.1 %)
==========================  ====================  ====================

The extracted run rejected 13453 points and took 2119 s of analysis (767, 724 and 628 s) on a shared
machine.

Conversion
----------

A whole tt conversion with the first burst, its integrator, VMID, strobe and latch saved at every point
(the conversion deck by hand, beside the bench's two halves on the same netlists), read COUNT 1003 as
before, but 11 of its 512 chopped-half decisions lay 25 to 135 mV on the wrong side of the threshold,
each where one step of up to 1.15 ns crossed the strobe. The first half had none. The halves run beside
it had 11 such decisions of their own in the chopped half, at other cycles.

The bench's two halves with the burst from the clock (``benches/conversion.py`` as committed, the
strobe vectors saved by hand) read COUNT 1003 again: the first half ended with ones 251 and residue 0,
the second with ones 250 and residue 1. One threshold, 16.8 mV, separates all 1024 integrating
decisions within 1 mV: the lowest 1 lies at 17.49 mV and the highest 0 at 17.77 mV. The conversion bench
now prints this as ``decisions_off_threshold``, the decisions more than 1 mV on the wrong side of the
threshold that the fewest of them contradict. The first half took 625384 Newton iterations, 16 % more
than with the first burst (538209).
