Conversion sweep
================

``make conversion-sweep`` runs one whole 1024-cycle conversion of the whole circuit at each of four
points that no other bench converts at, at the typical trim code, and beside each the model's COUNT at
the same corner, temperature and code, with its block simulations at that corner. The last record, with
every drawn block extracted, comes first. The first record was made at commit 0f7bf20, before the sampler
and the OTA were drawn, so it simulates the extracted core
with the sampler, the OTA and the other blocks as schematics. The four runs shared two cores for most of
their time (``taskset -c 6,7``, then cores 2 to 7).


Record with the plate states of every mode
------------------------------------------

Made with ``make conversion-sweep`` on the circuit, logic and benches of commit 3c1e7cc, after C_V's and C_R's top plates began to switch
in every mode (C_R's bottom plate on VREFN in a conversion) and the sampler's middle row was redrawn: the
core, the sampler and the OTA drawn and extracted, the other blocks as schematics, the four points side by
side on four cores of an 8-core machine that also ran a clean-clone CI for most of the time. The runs
took about a third of the CPU of the record below. Residues and differences are
in half counts, the threshold in mV of OUT - VMID; the record below is in brackets.

==========  ===========  =======  =========  =============  ===========  =====  ==========  =========  ===============
point       COUNT        reading  predicted  residue        COUNT - 2Nr  model  model less  threshold  off by > 1 mV
==========  ===========  =======  =========  =============  ===========  =====  ==========  =========  ===============
slow, 0 C   919 (919)    1.74     0.38       +4.51 (+4.66)  +5.61        913    -6 (-6)     47.5       0 (2)
fast, 0 C   915 (914)    0.53     0.26       +0.89 (-0.30)  +2.00        914    -1 (0)      5.2        0 (9)
fast, 110   1285 (1284)  110.56   110.67     -0.36 (-1.44)  +0.38        1286   +1 (+2)     8.9        6, up to 56.2 (0)
tt, 60 C    1113 (1112)  60.01    60.18      -0.57 (-1.40)  +0.34        1113   0 (+1)      16.9       0 (13)
==========  ===========  =======  =========  =============  ===========  =====  ==========  =========  ===============

- Both rows still fail, each at slow, 0 C alone, where COUNT (919), the model's 913 and the residue
  (+4.51) are as before. The other three points now hold the residue and the model within one half
  count.
- Each run took 25 to 29 CPU-minutes (1478 to 1724 CPU-seconds).

What signoff printed
~~~~~~~~~~~~~~~~~~~~

::

    signoff 1.6c: conversion (models, sky130); logs in build/signoff/conversion
    N/A   rebuilt      no [[rebuilt]] view is listed
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    PASS  lock         1 of 1 items passed, 0 s
            note: this configuration includes no locked *.limits.toml, so its limits are its own
    OPEN  spec         0 of 2 items passed, 1990 s
            fail model_against_circuit: -6 half counts (at least -1, at most 1) at slow_0; 4 values from -6 to 1, 1 outside [open: in the sweep's last record the model's COUNT is 6 half counts below the circuit's at slow and 0 C (913 against 919) and 2 above at fast and 110 C (1286 against 1284), against +-1; it is within one at fast, 0 C and tt, 60 C; the first record held all four points within one (doc/runs/conversion-sweep.rst; with 1 pF and the drawn blocks slow, 0 C also reads COUNT 919, so the drawn sampler and OTA moved it; no fix has been tried)]
            fail residue: 4.5063 half counts (at least -1, at most 1) at slow_0; 4 values from -0.57361 to 4.5063, 1 outside [open: the sweep's last record (doc/runs/conversion-sweep.rst, commit b47b2a4, drawn core, sampler with the 2 pF hold capacitor and OTA extracted) leaves +4.66 half counts of residue at slow and 0 C, -1.44 at fast and 110 C and -1.40 at tt and 60 C against each run's own front-end prediction (limit +-1), and -0.30 at fast and 0 C; the first record, with the sampler and OTA as schematics and the 1 pF hold capacitor, left +1.01 at slow and 0 C and -0.40 to -0.20 elsewhere; the drawn blocks moved them, not the hold capacitor: signoff sim signoff/ilotrim.toml conversion --corner slow on commit 71985bc (drawn blocks, 1 pF) read the same COUNT 919 and a residue of +4.63, and the cause within the drawn sampler and OTA is not traced yet; no fix has been tried]
            note: bias, comparator, phases, drivers, heater: simulated from the SPICE netlist, with no layout extracted
            note: the project's own commands, whose figures are taken as printed: conversion
    N/A   goals        no [[goal]] has a bound
    N/A   faults       no [[fault]] is listed for this run
    SIGNOFF OPEN conversion (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
    build/signoff/conversion/spec/conversion/fast_0
    count = 915
    code = 31
    reading_c = 0.529452
    predicted_reading_c = 0.258808
    residue_half_counts = 0.891414
    count_residue_half_counts = 1.99894
    decision_threshold_mv = 5.215
    decisions_off_threshold = 0
    model_count = 914
    model_diff_half_counts = -1
    cpu_whole_s = 1723.9
    build/signoff/conversion/spec/conversion/fast_110
    count = 1285
    code = 31
    reading_c = 110.561
    predicted_reading_c = 110.667
    residue_half_counts = -0.363712
    count_residue_half_counts = 0.382134
    decision_threshold_mv = 8.941
    decisions_off_threshold = 6
    model_count = 1286
    model_diff_half_counts = 1
    cpu_whole_s = 1541.4
    build/signoff/conversion/spec/conversion/slow_0
    count = 919
    code = 31
    reading_c = 1.74475
    predicted_reading_c = 0.376923
    residue_half_counts = 4.5063
    count_residue_half_counts = 5.60992
    decision_threshold_mv = 47.508
    decisions_off_threshold = 0
    model_count = 913
    model_diff_half_counts = -6
    cpu_whole_s = 1477.9
    build/signoff/conversion/spec/conversion/tt_60
    count = 1113
    code = 31
    reading_c = 60.0105
    predicted_reading_c = 60.1806
    residue_half_counts = -0.573614
    count_residue_half_counts = 0.340365
    decision_threshold_mv = 16.854
    decisions_off_threshold = 0
    model_count = 1113
    model_diff_half_counts = 0
    cpu_whole_s = 1652.9


Record with the drawn sampler and OTA
-------------------------------------

Made with ``make conversion-sweep`` at commit b47b2a4: the core, the sampler with its 2 pF hold
capacitor and the OTA drawn and extracted, the other blocks as schematics, the four points side by side on
four cores of an otherwise quiet 8-core machine. Residues and differences are in half counts, the
threshold in mV of OUT - VMID.

==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============
point       COUNT  reading  predicted  residue  COUNT - 2Nr  model  model less  threshold  off by > 1 mV
==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============
slow, 0 C   919    1.74     0.33       +4.66    +5.77        913    -6          47.9       2 (up to 16.7)
fast, 0 C   914    0.23     0.32       -0.30    +0.81        914    0           4.9        9 (up to 53.5)
fast, 110   1284   110.27   110.69     -1.44    -0.69        1286   +2          8.6        0
tt, 60 C    1112   59.71    60.13      -1.40    -0.49        1113   +1          16.7       13 (up to 63.1)
==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============

- Both rows fail. The model's COUNT lies within one half count of the circuit's at fast, 0 C and tt, 60 C,
  and 6 and 2 half counts away at slow, 0 C and fast, 110 C. The residue lies within one half count only
  at fast, 0 C.
- At slow, 0 C the circuit reads 1.74 C, 1.4 C above what its own sampled front end predicts, while the
  first record read 0.22 C there.
- Two things changed between the records: the sampler and the OTA are drawn and extracted, and the hold
  capacitor went from 1 to 2 pF. The conversion bench of ``signoff/ilotrim.toml`` at the slow corner
  (the same point) on commit 71985bc, with the drawn blocks and 1 pF, its halves side by side and the
  second started from this record's mid-point state, read COUNT 919 with a residue of +4.63 half counts
  and threshold 47.9 mV (``signoff sim signoff/ilotrim.toml conversion --corner slow``, by hand). The
  hold capacitor therefore does not move slow, 0 C; the drawn sampler and OTA do.
- The tt conversion of CI at 27 C, also with the drawn blocks, reads COUNT 1003 with a residue of -0.11
  half count with the 2 pF hold capacitor (commit b47b2a4) and -0.10 with 1 pF (commit 6e3c5ae), with no
  decision off its threshold in either, so at that point the hold capacitor moves nothing.
- Each run took 80 to 88 CPU-minutes (4818 to 5292 CPU-seconds).

What signoff printed
~~~~~~~~~~~~~~~~~~~~

::

    signoff 1.6c: conversion (models, sky130); logs in build/signoff/conversion
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   rebuilt      no [[rebuilt]] view is listed
    PASS  lock         1 of 1 items passed, 0 s
            note: this configuration includes no locked *.limits.toml, so its limits are its own
    FAIL  spec         0 of 2 items passed, 5391 s
            fail model_against_circuit: -6 half counts (at least -1, at most 1) at slow_0; 4 values from -6 to 2, 2 outside
            fail residue: 4.6643 half counts (at least -1, at most 1) at slow_0; 4 values from -1.4385 to 4.6643, 3 outside [open: the sweep's whole conversion at slow and 0 C leaves +1.01 half counts of residue against its own front end's prediction (limit +-1), with COUNT 914 against the model's 913; the other three points lie within -0.40 to -0.20 (doc/runs/conversion-sweep.rst, run before the sampler and the OTA were drawn, first recorded attempt)]
            note: bias, comparator, phases, drivers, heater: simulated from the SPICE netlist, with no layout extracted
            note: the project's own commands, whose figures are taken as printed: conversion
    N/A   goals        no [[goal]] has a bound
    N/A   faults       no [[fault]] is listed for this run
    SIGNOFF FAIL conversion (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
    build/signoff/conversion/spec/conversion/fast_0
    count = 914
    code = 31
    reading_c = 0.225541
    predicted_reading_c = 0.316562
    residue_half_counts = -0.299781
    count_residue_half_counts = 0.808724
    decision_threshold_mv = 4.881
    decisions_off_threshold = 9
    model_count = 914
    model_diff_half_counts = 0
    cpu_whole_s = 5292.2
    build/signoff/conversion/spec/conversion/fast_110
    count = 1284
    code = 31
    reading_c = 110.27
    predicted_reading_c = 110.688
    residue_half_counts = -1.4385
    count_residue_half_counts = -0.691677
    decision_threshold_mv = 8.640
    decisions_off_threshold = 0
    model_count = 1286
    model_diff_half_counts = 2
    cpu_whole_s = 5172.4
    build/signoff/conversion/spec/conversion/slow_0
    count = 919
    code = 31
    reading_c = 1.74475
    predicted_reading_c = 0.328951
    residue_half_counts = 4.6643
    count_residue_half_counts = 5.76792
    decision_threshold_mv = 47.909
    decisions_off_threshold = 2
    model_count = 913
    model_diff_half_counts = -6
    cpu_whole_s = 4818.1
    build/signoff/conversion/spec/conversion/tt_60
    count = 1112
    code = 31
    reading_c = 59.7135
    predicted_reading_c = 60.1293
    residue_half_counts = -1.40166
    count_residue_half_counts = -0.486702
    decision_threshold_mv = 16.716
    decisions_off_threshold = 13
    model_count = 1113
    model_diff_half_counts = 1
    cpu_whole_s = 4946.4

First record, sampler and OTA as schematics
-------------------------------------------

The run's own post-processing failed at every point, because it added the two halves' ones while the
sequencer's count runs on through the chopped half (COUNT 914 on the pins against 1368 from the
sequencer at slow, 0 C). The fix is in commit 794161f. The figures below were then read again from the
same runs' logs and data with ``tests/cases/sweep_post.py`` (``HOME=build/signoff/conversion/spice
python3 tests/cases/sweep_post.py CORNER VDD TEMP``), which applies the fixed count and runs the model
at the corner. No simulation of the circuit was repeated.

Residues and differences are in half counts (units of COUNT), and the threshold is in mV of OUT - VMID.

==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============
point       COUNT  reading  predicted  residue  COUNT - 2Nr  model  model less  threshold  off by > 1 mV
==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============
slow, 0 C   914    0.22     -0.08      +1.01    +2.12        913    -1          42.5       1 (1.7 mV)
fast, 0 C   914    0.22     +0.35      -0.40    +0.71        914    0           5.8        4 (up to 47)
fast, 110   1285   110.56   110.64     -0.26    +0.49        1286   +1          9.8        0
tt, 60 C    1113   60.01    60.07      -0.20    +0.71        1113   0           17.4       3 (up to 35)
==========  =====  =======  =========  =======  ===========  =====  ==========  =========  ==============

The reading and the front end's prediction are in C. The residue is the readout's mu less the ratio
that the run's own sampled VBE and dVBE predict, times 2 N.

- The model's COUNT lies within one half count of the circuit's at every point, so the model carries
  what the circuit does at these points too.
- The residue lies within one half count except at slow and 0 C, where it is +1.01.
- The comparator's threshold in the circuit, read as the level of OUT - VMID that the fewest decisions
  contradict, moves from 5.8 mV (fast, 0 C) to 42.5 mV (slow, 0 C). At fast and 0 C four decisions, and
  at tt and 60 C three decisions in the last 40 us, lie 12 to 47 mV on the wrong side of it. Chopping
  cancels a fixed threshold, and COUNT still equals the model's there, but these decisions are not
  explained yet. They stand with the threshold in ``signoff/pending`` (comparator_threshold_in_circuit).
- Each run took about 75 CPU-minutes (1.22 to 1.35 million Newton iterations, 238,000 to 261,000
  accepted points).


What signoff printed
~~~~~~~~~~~~~~~~~~~~

::

    signoff 1.6c: conversion (models, sky130); logs in build/signoff/conversion
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    N/A   rebuilt      no [[rebuilt]] view is listed
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: ilotrim is an analog macro, judged by its specification rows and not by timing tables
    PASS  lock         1 of 1 items passed, 0 s
            note: this configuration includes no locked *.limits.toml, so its limits are its own
    ERROR spec         0 of 2 items passed, 8222 s
            error model_against_circuit: 4 of 4 runs gave no value: at slow_0, the command of bench conversion exited with 1: whole: COUNT 914 on the pins, 1368 from the sequencer; see build/signoff/conversion/spec/conversion/slow_0/command.log
            error residue: 4 of 4 runs gave no value: at slow_0, the command of bench conversion exited with 1: whole: COUNT 914 on the pins, 1368 from the sequencer; see build/signoff/conversion/spec/conversion/slow_0/command.log
            note: bias, sampler, ota, comparator, phases and 2 more: simulated from the SPICE netlist, with no layout extracted
    N/A   goals        no [[goal]] has a bound
    N/A   faults       no [[fault]] is listed for this run
    SIGNOFF FAIL conversion (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

What sweep_post.py printed
~~~~~~~~~~~~~~~~~~~~~~~~~~

::

    slow_0
    count = 914
    cycles = 1024
    code = 31
    done = 1
    reading_c = 0.224007
    error_c = 0.224007
    predicted_ratio = 0.445253
    predicted_reading_c = -0.0837696
    residue_half_counts = 1.01346
    count_residue_half_counts = 2.12196
    vbe_mv = 687.569
    dvbe_mv = 38.3715
    decisions_judged = 1024
    decision_threshold_mv = 42.497
    decisions_off_threshold = 1
    decisions_worst_off_mv = 1.683
    model_count = 913
    model_diff_half_counts = -1
    fast_0
    count = 914
    cycles = 1024
    code = 31
    done = 1
    reading_c = 0.224007
    error_c = 0.224007
    predicted_ratio = 0.445943
    predicted_reading_c = 0.345369
    residue_half_counts = -0.399659
    count_residue_half_counts = 0.708846
    vbe_mv = 684.639
    dvbe_mv = 38.3149
    decisions_judged = 1024
    decision_threshold_mv = 5.803
    decisions_off_threshold = 4
    decisions_worst_off_mv = 47.119
    model_count = 914
    model_diff_half_counts = 0
    fast_110
    count = 1285
    cycles = 1024
    code = 31
    done = 1
    reading_c = 110.564
    error_c = 0.564221
    predicted_ratio = 0.627204
    predicted_reading_c = 110.64
    residue_half_counts = -0.259837
    count_residue_half_counts = 0.486009
    vbe_mv = 460.132
    dvbe_mv = 53.827
    decisions_judged = 1024
    decision_threshold_mv = 9.786
    decisions_off_threshold = 0
    decisions_worst_off_mv = 0.000
    model_count = 1286
    model_diff_half_counts = 1
    tt_60
    count = 1113
    cycles = 1024
    code = 31
    done = 1
    reading_c = 60.014
    error_c = 0.0139856
    predicted_ratio = 0.543109
    predicted_reading_c = 60.0735
    residue_half_counts = -0.200683
    count_residue_half_counts = 0.713295
    vbe_mv = 565.86
    dvbe_mv = 46.7696
    decisions_judged = 1024
    decision_threshold_mv = 17.376
    decisions_off_threshold = 3
    decisions_worst_off_mv = 35.047
    model_count = 1113
    model_diff_half_counts = 0
