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
also includes ``benches/strobe_steps.inc``. An adc_bridge senses the strobe, and a gated XSPICE ring
drives a dac_bridge that sets a breakpoint every 100 ps for 0.8 ns after each rise. After each
breakpoint the solver restarts at a tenth of the gap, so the steps through the regeneration stay under
about 45 ps, against 0.3 to 0.5 ns without it. The burst follows the strobe at every corner and adds no
point between strobes.

Decisions at CI's settings and at a reference
---------------------------------------------

We ran the first 60 us of the tt conversion (typical code 31, START at 6 us, the reset cycle's strobe at
7.5 us and 52 integrating strobes from 8.5 us) with ``scripts/decisions.py`` four ways:

* CI: trapezoidal, ``xtrtol=7``, the breakpoints as committed,
* CI with the breakpoints 50 ps apart,
* CI without the breakpoints,
* reference: reltol 1e-4, XSPICE's own truncation tolerance (1), no breakpoints.

The integrator output less VMID is read where the rising strobe passes a tenth of VDD, before the tail
conducts. Read at mid-rail it already carried the start of the kick, which differed between the runs by
7 to 12 mV. The bit is the comparator's Q 20 ns after the strobe.

=========================  ==========  ==========  =====  ========  ========  ==========  =======
run                        highest 0   lowest 1    wrong  accepted  rejected  Newton      CPU (s)
                           (mV)        (mV)               points    points    iterations
=========================  ==========  ==========  =====  ========  ========  ==========  =======
CI                         12.965      15.884      0      9240      2039      59840       365
CI, 50 ps gaps             12.762      15.735      0      11226     2066      64945       383
CI without breakpoints     85.489      -21.150     17     7453      2056      54937       153
reference                  15.670      18.426      0      59004     23917     308134      1129
=========================  ==========  ==========  =====  ========  ========  ==========  =======

"Highest 0" and "lowest 1" are OUT − VMID over each run's integrating decisions. The reference puts its
threshold between 15.67 and 18.43 mV, and one threshold between 15.67 and 15.88 mV separates every
decision of the CI run and of the reference, so the two decide the same bit wherever the integrator is
more than 1 mV from it. The 60 us do not place the threshold closer: at the middle of the reference's
own bounds (17.05 mV) the CI run's 1 at 15.88 mV would lie 1.16 mV on the wrong side. Without the
breakpoints 17 of the 52 decisions disagreed with the integrator, by up to 68 mV. The CPU seconds come
from a shared machine with different loads and compare nothing; the points and iterations do. The
breakpoints cost 24 % more accepted points and 9 % more Newton iterations than no breakpoints. The
reference took 7.4 times CI's points (accepted and rejected) and 5.1 times its iterations.

The decisions nearest the threshold, in mV of OUT − VMID with the bit:

===========  ==========  ===============  ====================  ==========
strobe (us)  CI          CI, 50 ps gaps   without breakpoints    reference
===========  ==========  ===============  ====================  ==========
34.5         +21.21, 1   +21.26, 1        +147.76, 1            +21.32, 1
36.5         +18.55, 1   +18.42, 1        +18.52, 0             +18.43, 1
38.5         +15.88, 1   +15.74, 1        +15.54, 0             +15.67, 0
40.5         +12.97, 0   +12.76, 0        +12.93, 1             +12.76, 0
42.5         +10.11, 0   +9.93, 0         +10.23, 0             +9.79, 0
===========  ==========  ===============  ====================  ==========

After 38.5 us the CI run and the reference follow different bitstreams, as they may for a decision
within 1 mV of the threshold; each is still separated by the same threshold. The full listing is
``decisions.txt``.

The threshold sits about 16 mV of OUT − VMID above zero in the circuit, where the comparator bench reads
it near zero. The kick reaches OUT and VMID through different impedances; this run does not separate the
causes. A constant threshold is cancelled in COUNT by the chopping, as the other offsets are.

The runs were made by ``scripts/decisions.py`` on the tt header and cell netlists of the loop bench,
with the committed breakpoints for CI (the 50 ps case through its ``ci_50ps`` setting), in two
invocations; the listing was printed from their folders with ``--reuse``. ``make decisions`` makes the
CI, no-breakpoint and reference runs again, after a ``loop`` run at tt that supplies the netlists.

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

Conversion
----------

``signoff sim signoff/ilotrim.toml conversion --corner tt`` with the change read COUNT 1003 at code 31,
as before the change (1003, CI run of fc45ffb), 27.137 C against 27 C (error 0.137 C), with the front
end's own prediction at a residue of +0.08 half count. It ran on one core of a loaded machine beside the
loop runs, about 52 CPU-minutes against the 35 minutes of the quiet clean-clone run, so its time was not
measured as a budget figure. From the loop runs' 11 to 14 % more Newton iterations, the breakpoints
should add about 4 to 5 minutes to the conversion on a quiet machine.
