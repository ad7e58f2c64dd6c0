Integration method of the whole-circuit transients
==================================================

We tried two ways to cut the time points of the whole-circuit benches, on the circuit before the trim
bank, the OTA's separate units and the drawn core were merged. A change was to be kept only if the
128-cycle counts of all three modes stayed within one count of the trapezoidal run at every corner. Neither
was kept, so every bench in CI still integrates with ngspice's default trapezoidal method.

128-cycle counts
----------------

Each entry is convert, trim V and trim T ones of ``signoff sim signoff/ilotrim.toml loop --corner C``. The
CPU time is that of the three ngspice runs of one corner, on a machine shared with other simulations
(load 20 to 27 on 8 cores), so it compares runs made together and not much else.

=========================  ============  ============  ============  ===============================
method                     tt            slow          fast          CPU of one corner
=========================  ============  ============  ============  ===============================
trapezoidal                62, 68, 64    56, 73, 58    80, 49, 82    1100 s (slow), 1128 s (fast)
gear                       62, 67, 64    not run       not run       1954 s (tt)
trapezoidal, chgtol=5e-14  61, --, 63    56, 73, --    72, --, 74    about 500 s
=========================  ============  ============  ============  ===============================

The tt trapezoidal counts are those of ``mismatch-loop-grouped.txt``. Gear stayed within one count at tt
but took 1.7 times the CPU, so its slow and fast runs were stopped. The looser charge tolerance moved the
fast convert and trim T counts by 8, so it is rejected. Its missing entries were lost when the bench
stopped on an error of its own settling measure, since mended.

Time points of 30 us at the fast corner
---------------------------------------

The convert deck of the fast loop run, cut to 30 us (reset and 24 cycles), was run by hand with
``rusage all`` and one option changed at a time.

=======================  ========  ========  ====================
option                   accepted  rejected  analysis time (s)
=======================  ========  ========  ====================
default (trapezoidal)    11227     4401      392
chgtol=2e-14             8671      3387      123
chgtol=5e-14             6385      2269      97
chgtol=1e-13             4825      1456      132
method=gear              --        --        stopped at 9.5 us when the default run had reached 13 us
=======================  ========  ========  ====================

The default run rejected 4401 of its 15654 steps. The trapezoidal method also rings: at the slow corner
the single-unit emitter alternates by about 4 mV from one 45 ns step to the next through phase 2, around
the value it settles to (``loop`` data at slow, after the merge). Gear damps it, which is why the recorded
settling run (``settling-slow.txt``) uses gear.
