Conversion sweep
================

``make conversion-sweep`` runs one whole 1024-cycle conversion of the whole circuit at each of four
points that no other bench converts at, at the typical trim code, and beside each the model's COUNT at
the same corner, temperature and code, with its block simulations at that corner. It runs the four
points twice at once: at the sweep's truncation tolerance, XSPICE's own TRTOL of 1
(``sweeps/conversion.toml``), and at 0.5 (``-D trtol=0.5``). CI's benches run at TRTOL 7.

The core, the sampler with its 2 pF hold capacitor and the OTA are drawn and extracted; the other blocks
are schematics. The runs were made on the circuit, logic and benches of commit b73d2b5 with the sweep's
configuration and Makefile target of the commit that adds this record, in a clone under ``/tmp``, so
the lock check printed N/A (no ``../shared`` beside the clone). The eight conversions ran side by side
on an 8-core machine, with up to three more whole-circuit ngspice runs beside them for their first 80
minutes.

What signoff printed is in ``conversion-sweep.txt`` (TRTOL 1) and ``conversion-sweep-tight.txt``
(TRTOL 0.5), each followed by the figures of its four runs. Both runs were judged against the pending
list of b73d2b5, which still held the row ``model_against_circuit``, so both printed SIGNOFF FAIL on
that row ("nothing fails under the pending row"); the commit that adds this record removes it.

Record
------

Residues and differences are in half counts, readings in C, the threshold in mV of OUT - VMID. The
residue is the readout's mu less the ratio that the run's own sampled VBE and dVBE predict, times 2 N.

==========  ======  ==========  =======  =========  =======  =====  ==========  =========  =============  ===========
point       TRTOL   COUNT       reading  predicted  residue  model  model less  threshold  off by > 1 mV  CPU-seconds
==========  ======  ==========  =======  =========  =======  =====  ==========  =========  =============  ===========
slow, 0 C   1       913         -0.08    0.34       -1.37    913    0           42.9       0              5629
slow, 0 C   0.5     913         -0.08    0.34       -1.36    913    0           42.4       0              7024
fast, 0 C   1       915         0.53     0.32       +0.69    914    -1          4.9        0              5676
fast, 0 C   0.5     915         0.53     0.32       +0.69    914    -1          4.7        0              7023
fast, 110   1       1286        110.85   110.64     +0.75    1286   0           8.2        0              5127
fast, 110   0.5     1286        110.85   110.63     +0.76    1286   0           8.3        0              6858
tt, 60 C    1       1114        60.31    60.16      +0.49    1113   -1          16.2       0              5669
tt, 60 C    0.5     1114        60.31    60.17      +0.45    1113   -1          16.2       0              6698
==========  ======  ==========  =======  =========  =======  =====  ==========  =========  =============  ===========

- COUNT is the same at TRTOL 1 and 0.5 at all four points, and the residues move by at most 0.04 half
  count, so the sweep is recorded at TRTOL 1.
- The model's COUNT lies within one half count of the circuit's at all four points: the row
  ``model_against_circuit`` holds.
- The residue holds at fast, 0 C, fast, 110 C and tt, 60 C. At slow, 0 C it is -1.37 half counts at
  TRTOL 1 and -1.36 at 0.5, against +-1, while the model reads the circuit's own COUNT there. The row
  ``residue`` stays in ``signoff/pending``; its cause is not traced.
- No decision lies more than 1 mV on the wrong side of its run's threshold.
- The CPU-seconds are ngspice's own, taken with eight to eleven runs sharing eight cores.

Slow, 0 C at CI's truncation tolerance
--------------------------------------

The same point at TRTOL 7 (``set xtrtol=7`` in the init of ``sweeps/conversion.toml``, as at b73d2b5),
run beside the sweep with ``signoff sim sweeps/conversion.toml conversion --corner slow_0`` in a clone of
b73d2b5, printed::

    conversion slow_0: count=919, cycles=1024, code=31, done=1, reading_c=1.7448, error_c=1.7448, predicted_ratio=0.44599, predicted_reading_c=0.37692, residue_half_counts=4.5063, count_residue_half_counts=5.6099, vbe_mv=687.49, dvbe_mv=38.482, decisions_judged=1024, decision_threshold_mv=47.508, decisions_off_threshold=0, decisions_worst_off_mv=0, model_count=913, model_diff_half_counts=-6, cpu_whole_s=2289.5
    row model_against_circuit, missed on the schematic: -6 half counts (at least -1, at most 1) at slow_0
    row residue, missed on the schematic: 4.5063 half counts (at least -1, at most 1) at slow_0
    Not a sign-off. Schematic of bias, comparator, phases, drivers, heater; runs in build/signoff/conversion.sim.conversion/spec

Its cell netlist is the same, byte for byte, as that of the sweep's run at this point. At TRTOL 7 the
trapezoidal steps leave an error that adds up to six half counts over the conversion (COUNT 919 against
913 at TRTOL 1 and 0.5), and they move the sampled front end's prediction by 0.04 C. How it is spread
over the cycles was not examined. The burst of breakpoints at each clock rise (``benches/strobe_steps.inc``)
is in every run and shortens the steps only across the strobe and the regeneration, so it does not
remove this error. ("Schematic" in the last
line is the tool's word for the blocks that it does not extract; the core, the sampler and the OTA were
extracted, as in the sweep.)
