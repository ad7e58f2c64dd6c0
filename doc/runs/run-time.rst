Run time of CI
==============

CI runs ``make check``. It builds the logic image and draws the core once, then starts ``signoff run
signoff/ilotrim.toml``, which holds the tt conversion, and runs the unit tests, the readout check and
every other configuration in ``signoff/`` beside it, one configuration at a time. The conversion is
listed first in that configuration. ``make check`` shares the cores that ``nproc`` reports as follows.

======  ==========================  ==========================================
cores   ``signoff/ilotrim.toml``    beside it
======  ==========================  ==========================================
8       ``-j 6``                    ``-j 2``
4       ``-j 3``                    ``-j 1``
2       ``-j 2``                    nothing; the rest follows on ``-j 2``
======  ==========================  ==========================================

``signoff run --help`` gives ``-j`` as the cores to use, and ``signoff help`` does not say in which
order a run starts its benches and corners, so the conversion is listed first and started with its
configuration. The model bench runs up to three ngspice processes of its own and the flow two threads,
which ``-j`` does not count. Each lane keeps going when the other fails, each configuration's verdict is
printed again at the end, and any failure fails CI.

The crossed corners are not part of CI. Their configuration lives in ``sweeps/crossed.toml`` and is run
by ``make crossed``. ``signoff run`` reads its pending rows from ``signoff/pending`` there too (a row
``crossed:lock`` put there for a run with ``--only lock`` was read and refused).

Where the CPU goes
------------------

The last clean-clone CI runs used 141 CPU-minutes and 45.7 minutes on a quiet 8-core machine, with the
conversion taking 35.3 minutes, and 224 CPU-minutes and 81 minutes on a slower one (the architecture's
section on run time). On the slower machine the benches took these CPU-minutes: conversion 67, loop
51, dem 17, flow 12, model 11, idd 9, bias 9.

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
=====================================  ===============================================================

The conversion's two chopped halves were also run side by side, the second one entering the chopped
half in the sequencer state that the first one ends in (the DEM pointers, the DEM state and the packet,
set through hooks in the d_cosim wrapper and checked against the first half's end after both finished).
The state matched, and with the 100 ns tick the first half ended with ones 251 and residue 0 after
66215 accepted and 18663 rejected points and 490059 Newton iterations (1125 CPU-seconds). The second
half gave ones 251 and a final residue of 1, so COUNT was 1005 against 1003 of the whole conversion,
two half counts (about 0.6 C) that the front end does not explain: COUNT less 2 N times the front end's
ratio would be +3.1, outside the 0 to 2 that an ideal loop leaves. With the 1 ns tick the halves gave
1005 and the whole run 1006. The second half starts from the circuit's operating point after a long
reset, where in the whole run it follows one reset cycle after the first half, and one marginal decision
is enough to move COUNT, so the halves change the figure that CI holds. They were not kept, and the
conversion runs whole.

Where the targets stand
-----------------------

The clean-clone CI run of commit 03c8f99 (quiet 8-core machine, empty HOME) took 62.2 minutes and
205.5 CPU-minutes. The tt conversion, with the strobe after the top plates and the breakpoints through each
regeneration, took 54.0 minutes alone on its core and read COUNT 1003, as before. The conversion misses its
30 minutes by 24, and the CPU total is 3.8 times the conversion's own against 3. On 2 cores the CPU total
alone needs about 103 minutes. Most of a conversion's CPU is device evaluation at the clock and phase
edges, and no setting tried here removed points there without moving the decisions or COUNT.
