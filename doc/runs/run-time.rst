Run time of CI
==============

CI runs ``make check``. It builds the logic image and draws the core once, then starts ``signoff run
signoff/ilotrim.toml``, which holds the tt conversion, and runs the unit tests, the readout check and
every other configuration in ``signoff/`` beside it, one configuration at a time. The conversion is
listed first in that configuration, and its two chopped halves run side by side as one job of two
ngspice processes. ``make check`` shares the cores that ``nproc`` reports as follows.

======  ==========================  ==========================================
cores   ``signoff/ilotrim.toml``    beside it
======  ==========================  ==========================================
8       ``-j 5``                    ``-j 2``
4       ``-j 2``                    ``-j 1``
2       ``-j 2``                    nothing; the rest follows on ``-j 2``
======  ==========================  ==========================================

``signoff run --help`` gives ``-j`` as the cores to use, and ``signoff help`` does not say in which
order a run starts its benches and corners. In the clean-clone run of 4d7ef20 the conversion started
4.7 minutes after the model, noise, dem, supply, ota and idd benches. The model bench runs up to three
ngspice processes of its own and the flow two threads, which ``-j`` does not count. Each lane keeps going
when the other fails, each configuration's verdict is printed again at the end, and any failure fails CI.

The crossed corners are not part of CI. Their configuration lives in ``sweeps/crossed.toml`` and is run
by ``make crossed``. ``signoff run`` reads its pending rows from ``signoff/pending`` there too (a row
``crossed:lock`` put there for a run with ``--only lock`` was read and refused).

Where the CPU goes
------------------

The last clean-clone CI runs used 141 CPU-minutes and 45.7 minutes on a quiet 8-core machine, with the
conversion taking 35.3 minutes, and 224 CPU-minutes and 81 minutes on a slower one (the architecture's
section on run time). On the slower machine the benches took these CPU-minutes: conversion 67, loop
51, dem 17, flow 12, model 11, idd 9, bias 9.

In the clean-clone run of 4d7ef20 on a quiet 8-core machine (the file times of each bench's run folder
in ``build/signoff/ilotrim``, one ngspice thread each, so about its CPU), the benches of
``signoff/ilotrim.toml`` took: loop 1716, 1688 and 1864 s (tt, slow, fast), bias 236, 321 and 262 s,
model 186, 181 and 250 s with up to three ngspice each, dem 40 samples of 13 to 34 s (about 14 minutes),
flow 388 s, idd 373 s, supply, noise and ota 24 to 45 s a run, and the core configuration's spec check
502 s.

We measured the benches below on a shared machine (load 5 to 8 on 8 cores), each pinned to three
cores with ``taskset``, so the seconds are those of this machine and compare runs made together only.
The counts are ngspice's ``rusage all``.

=====================================  ==========================================  ==========  ========
run                                    command                                     CPU (s)     wall (s)
=====================================  ==========================================  ==========  ========
loop, tt, three modes side by side     ``signoff sim signoff/ilotrim.toml loop``   1613        758
loop, tt, modes in turn (1 ns tick)    same                                        1283        1939
loop, slow, modes in turn              same, ``--corner slow``                     1223        1228
loop, slow, modes in turn (1 ns tick)  same, ``--corner slow``                     1244        1895
loop, fast, modes in turn              same, ``--corner fast``                     1281        1285
loop, fast, modes in turn (1 ns tick)  same, ``--corner fast``                     1282        1821
conversion, whole (1 ns tick)          ``signoff sim ... conversion --corner tt``  2850        3691
conversion, halves (1 ns tick)         two decks of one half each, not kept        1505, 1430  2437
conversion, first 40 us                by hand, the conversion deck cut short      149         180
idd                                    ``signoff sim ... idd --corner tt``         191         201
bias and dem (40 samples), tt          ``signoff sim ... bias dem -j 1``           515         521
flow, on one core                      ``signoff sim ... flow --corner tt``        500         503
unit tests                             ``python3 -m pytest -q tests``              112         221
=====================================  ==========================================  ==========  ========

CPU is user and system time from ``/usr/bin/time``, and for the halves each ngspice's own. The wall
times of the later runs are long because up to six of our processes shared the three cores. The loop at
tt took a fifth less CPU with its modes in turn than side by side, more than the 1 ns tick's fewer points
explain. The rest is the machine's contention, and no such drop shows at slow, where both runs took
their modes in turn.

Within a conversion cycle the solver's points gather at the edges. Over 20 cycles of the tt conversion
(100 ns tick, 20.5 to 40.5 us) a cycle took 123 accepted points: 40 in the 70 ns after the CLK rise
(phase 2 ends, the comparator strobes, phase 1 starts), 23 in the cluster of the logic's outputs about
57 ns after PH1, 10 in the rest of phase 1, 36 in the 70 ns after the CLK fall and 14 in the rest of
phase 2. The first
40 us (start-up and 34 cycles) took 4936 accepted and 1375 rejected points and 36425 Newton
iterations, of which device evaluation was 126 of the 162 seconds.

Cuts
----

* The loop bench runs its three modes one after another. signoff runs the corners side by side, and the
  three modes of each made nine ngspice processes beside the conversion. The decks are unchanged, so
  the ones are too: 62, 68, 64 at tt (modes side by side), 56, 73, 58 at slow and 80, 49, 82 at fast
  (modes in turn), convert, trim V and trim T.
* Operating points of the block benches start from nodesets near the solution, with the PMOS gates
  counted from the supply, under ``reltol=1e-6 vntol=1e-9`` (``benches/bias.sp``,
  ``benches/frontend_start.inc``). From zero every point failed over into gmin or source stepping, 1500
  to 2600 Newton iterations each, and under ngspice's HSPICE mode a DC sweep repeats that at every point.
  With the nodesets alone a point stopped short (0.5 mV on an emitter), hence the tolerances. The bias
  bench reads its drain range from two operating points instead of a 96-point sweep.
* The DEM state is set by altering the gate sources instead of ``alterparam`` and ``reset``, which
  reloads the circuit for every point (``benches/dem_rotation.inc``, ``benches/core.sp``, the model's
  front-end decks).
* The model's generated code is compiled at -O2 instead of Verilator's -Os, and the builds of one bench
  run or one pytest session share Verilator's library objects instead of compiling them each time.
* The ``idd`` bench averages 24 converting cycles instead of 64. Over windows from 8 us the analog
  average reads 45.632 uA (12 cycles), 45.633 (24), 45.649 (36), 45.654 (48) and 45.655 (64).
* The flow stops at its final report, so the GDS that nothing reads is not streamed, and skips ORFS's
  metric reports. Every database is byte-identical to the one before.
* The conversion's two chopped halves run side by side (below).

Each pair below ran at the same time on a shared machine, the unchanged tree (15b078d) on one core and
the changed one on another, because CPU seconds of one deck varied by up to 40 % between runs here. CPU
is user and system time from ``/usr/bin/time`` of the whole command.

==========================================  ==========================================  =============  ==========================
bench                                       command                                     CPU (s)        printed figures
==========================================  ==========================================  =============  ==========================
bias, three corners                         ``signoff sim signoff/ilotrim.toml bias``   575.6 → 7.9    the same; ``drain_shift_pct``
                                                                                                       now from full-precision
                                                                                                       currents, 0.0040931 →
                                                                                                       0.0040929 at tt
dem, 40 samples, tt                         same, ``dem -j 1``                          568.3 → 94.0   the same (sigma 0.002718704)
core configuration's dem, 40 samples        ``signoff sim signoff/core.toml dem``       545.6 → 75.2   the same
supply, three corners                       ``signoff sim ... supply``                  101.7 → 20.7   the same
noise, three corners                        ``signoff sim ... noise``                   43.7 → 8.4     the same
model, tt                                   ``signoff sim ... model --corner tt``       245.7 → 230.1  the same (48 figures)
model, slow                                 same, ``--corner slow``                     270.3 → 229.1  the same
model, fast                                 same, ``--corner fast``                     537.8 → 538.6  the same
idd                                         ``signoff sim ... idd --corner tt``         217.8 → 125.3  52.266 → 52.244 uA
readout check's core run                    ``signoff sim ... core --corner tt``        146.7 → 126.8  the same
rtl                                         ``signoff sim ... rtl --corner tt``         78.9 → 62.9    the same
unit tests, three pairs                     ``python3 -m pytest -q tests``              146 → 99       the same verdicts
flow                                        ``signoff sim ... flow --corner tt``        635 → 662      the same; within noise
==========================================  ==========================================  =============  ==========================

The dem and core-configuration rows were measured with the nodesets and the altered gates of their own
branch each; the two changes are merged. At fast every front-end state at 10 C still falls back to the
200 us transient op in the model's decks, which is why the model at fast costs twice tt, and a nodeset
from one solved point, which made those points converge directly, moved an emitter by 363 nV and was not
kept.

Tried and not kept
------------------

=====================================  ===============================================================
change                                 result
=====================================  ===============================================================
logic tick 1 ns instead of 100 ns      the logic's outputs came with the PH1 edge; points per cycle
                                       fell from 123 to 114 and Newton iterations by 2.6 % (40 us).
                                       COUNT went from 1003 to 1006 (residue from +0.12 to +3.13 half
                                       counts, error from 0.14 to 1.04 C), and the loop's ones moved by
                                       one in each mode at tt (63, 67, 65) and stayed at slow and
                                       fast, so the tick stays. The logic on the chip switches a few
                                       ns after PH1, as with this tick, so the difference bears on
                                       the design and is open
logic tick 10 ns                       points per cycle 123 to 118, iterations 1.7 % fewer (40 us); the
                                       bitstream changed within 20 cycles, not pursued
``.options bypass=1``                  device load time 41 % lower (20 us), but the operating point and
                                       the emitters moved by 65 mV and every decision was 0
maximum step 100 ns                    points 3 % fewer and the decisions moved (40 us, 1 ns tick)
one ngspice for the loop's three       the Icarus bridge does not start a second time in one process
modes (``alterparam`` and ``reset``)   ("mismatched XSPICE/co-simulator input counts: 15/0"), and the
                                       start-up (6.4 s of parsing and an operating point of 1941
                                       iterations) is about 2 % of a mode
2 ns maximum step in the comparator     points 149750 → 33378 outside the regeneration windows, but the
deck outside its regeneration windows   tt threshold went from +0.195 to −0.195 mV: the bisection's trial
                                       at 0 mV is a metastable decision
nodesets on the OTA bench               a tt run 23.9 → 3.2 s, but at slow ``last2`` moved from
                                       7.517946e-07 to 7.517951e-07, and the old start lay closer to
                                       the exact solution
nodeset on all 573 nodes of the         all 36 points converged directly (612 iterations against 53000),
model's front-end decks                 but EA moved by up to 363 nV
one flow thread instead of two          identical databases, CPU 663 → 622 s, within the noise
Verilator testbenches at -O2            ``trim_tb`` ran 21.6 s instead of 28.7 s and compiled 4 s
                                       longer, about nothing per run
=====================================  ===============================================================

The conversion's halves
-----------------------

The conversion bench (``benches/conversion.py``) runs the two chopped halves side by side. The second
one enters the chopped half at once, in the sequencer state (DEM pointers, DEM state and packet) that
``benches/second_half.txt`` gives, through hooks in the d_cosim wrapper. After both finish, the first
half's end state must equal it, or the second half runs again from the state that the first one ended in.
COUNT is the sum of the two halves' ones in half counts and their final residues.

In its first trial the halves gave COUNT 1005 against 1003 of the whole run, and they were not kept.
Before keeping them now we ran the bench's two halves and a whole conversion side by side on the same tt
netlists, with the first burst, and saved the integrator, VMID, the strobe, the latch and the bias nodes:

* The whole run read COUNT 1003 (first half ones 250 and residue 1, second half ones 251 and residue 0),
  and so did the halves, with the same ones and residues and the same end state.
* The first half matched the whole run's first 520 us at every strobe, to better than 0.1 uV of
  OUT − VMID.
* The second half started from the circuit's operating point after a long reset, where the whole run
  arrives after one reset cycle. At its first integrating strobe NBIAS, VCM and CMREF lay within 50 uV of
  the whole run's and OUT within 10 uV, and twelve cycles later every node within 1 uV. Its OUT − VMID
  then followed the whole run's within 0.18 mV at every strobe until 544.5 us, where the whole run decided
  1 at +26.9 mV and the half 0 at +27.4 mV, one of the wrong decisions of the first burst.

The halves thus start the second half in the state that the whole run reaches, and they differ from it
only where a decision does. The first trial's 1005 was made on a tree without the strobe after the top
plates and without any breakpoints through the regeneration, whose decisions were the time steps' own
(``decisions.rst``); its halves' states had matched, and it was not traced further.

Where the targets stand
-----------------------

The last clean-clone CI run, of commit b47b2a4 with the 2 pF hold capacitor, exited 0 in 49.2 minutes
and used 245.8 CPU-minutes (14603.0 s user, 143.1 s system). Its conversion took 40.9 minutes and 80.9
CPU-minutes (halves 2411 and 2440 CPU-seconds), so the CPU total is 3.04 times the conversion's, 0.04
over the target, and 2 cores need about 123 minutes. Its ``ota`` bench opens the loop in three states
instead of one. A run at slow took 38 to 42 CPU-seconds against 32.7 with one state (one core, beside
four other simulations), about 50 CPU-seconds more over the seven runs of CI.

The clean-clone CI run of commit 6e3c5ae, with the 1 pF hold capacitor, exited 0 in 49.5 minutes and used
242.2 CPU-minutes (14379.2 s user, 152.1 s system). Its conversion took 40.3 minutes and 79.0
CPU-minutes (halves 2345 and 2394 CPU-seconds), so the CPU total is 3.07 times the conversion's, and 2
cores need about 121 minutes. It differs from the run of 4259b23 below only in the noise bench's C_V, so
the two runs show how far CPU seconds move between runs on this machine (about 7 %).

The clean-clone CI run of commit 4259b23 (quiet 8-core machine, empty HOME), the first with the sampler
and the OTA drawn and extracted in every configuration and with the core's new stacks, exited 0 in 52.0
minutes and used 250.5 CPU-minutes (14880.3 s user, 152.3 s system, ``/usr/bin/time -v`` of ``bash
.ci/run``). The tt conversion took 43.2 minutes, its halves 2571 and 2526 CPU-seconds, and read COUNT
1003 with no decision more than 1 mV off one threshold (16.9 mV); its second half started from the state
that ``benches/second_half.txt`` gives and was not run again. Its own CPU is 84.9 minutes, so the CPU
total is 2.95 times the conversion's, inside the target of 3, while the conversion misses its 30 minutes
by 13.2. On 2 cores the CPU total alone needs about 125 minutes, over CI's 120.

Each half cost about 20 % more than in the run of 8124a7f below (2571 against 2099 CPU-seconds), which
is the price of the extracted sampler, whose 203 capacitors (47 before) and wiring add nodes to every time
point, and of the extracted OTA. The new configurations are small beside that:

========================================  =====================================  ==============
configuration or bench                    what it runs                           CPU
========================================  =====================================  ==============
``signoff/sampler.toml``                  DRC, LVS, extraction, ``bank`` at      about 3 minutes
                                          three corners, two layout faults       on a shared core
``signoff/ota.toml``                      DRC, LVS, extraction, ``ota`` at       96 s on one core
                                          slow, 0 and 110 C, one layout fault    of a shared machine
``noise``, three corners                  the integrator in its phase-2 loop     16 to 22 s a corner
``make conversion-sweep`` (outside CI)    four whole conversions                 about 75 minutes
                                                                                 each
========================================  =====================================  ==============

The clean-clone CI run of commit 8124a7f (quiet 8-core machine, empty HOME) exited 0 in 42.4 minutes and
used 209.4 CPU-minutes (12421.7 s user, 143.0 s system, ``/usr/bin/time -v`` of ``bash .ci/run``). The
tt conversion started 110 s into the main configuration and took 35.6 minutes, its halves 2099 and 2120
CPU-seconds, and read COUNT 1003 with no decision more than 1 mV off one threshold. Its own CPU is 70.3
minutes, so the CPU total is 2.98 times the conversion's, inside the target of 3, while the conversion
misses its 30 minutes by 5.6. On 2 cores the CPU total alone needs about 105 minutes. The side lane
(unit tests, readout check, core, OTA and sampler configurations) finished within its first 11 minutes.

The benches of ``signoff/ilotrim.toml`` in that run, from the file times of their run folders: loop 1739,
1739 and 1846 s (tt, slow, fast), conversion 2135 s, flow 327 s, model 130, 130 and 188 s with up to three
ngspice each, idd 155 s, ota 15 to 27 s a run, supply about 10 s a corner, startup 6 to 8 s, bias 1 to
2 s, noise 2 to 4 s, rtl 53 s, and the faults 289 s (sampler, the model bench at three corners), 18 s
(start-up) and 58 and 45 s (logic bench).

The drawn OTA came after that run. It adds DRC (15 s), LVS and extraction (4 s) and its layout fault
(11 s) to the OTA configuration, which took 96 s in all on one core of a shared machine (``signoff run
signoff/ota.toml``).

The run before, of 03c8f99, took 62.2 minutes and 205.5 CPU-minutes with the conversion whole on one core
(54.0 minutes, a ratio of 3.8). Since then the block benches gave back about 30 CPU-minutes and the halves
cut the conversion's wall time by a third, but the breakpoints through every regeneration, timed from the
clock so that no decision is made in one long step, added 14 to 18 % of Newton iterations to the
conversion, the loop and idd, which are three quarters of the CPU.

A conversion half of 512 cycles takes 625000 Newton iterations, about 3.4 ms each in that run, 78 % of
it in evaluating 468 BSIM4 devices, 276 of them in the phase generator and the drivers. The halves are the only
split that the sequencer's state allows, so 30 minutes needs a third fewer iterations or cheaper device
evaluation, and every setting tried for either moved the decisions or COUNT (the table above). The loop
bench simulates 1152 cycles at three corners against the conversion's 1024, so it alone is about as large
as the conversion, and the CPU total stays near three times the conversion's however the conversion's own
cost moves.
