Trace of the conversion residue
===============================

The six-sample mismatch conversion (``mismatch-conversion.txt`` as it stood before this trace) left
residues of +1.88 to +3.84 half counts, and probe offsets at the OTA moved the residue of the nominal
run by +2.2 to +3.0 (``offset-probe.rst``). This record follows that residue to two causes and gives
the fix taken for each. Every run here is at tt on the extracted core.

1. The ideal loop's own bias
----------------------------

``scripts/ideal_loop.py`` runs the chopped incremental loop of ``ilotrim_ctrl`` with ideal blocks: each
half starts from a reset integrator at the threshold with a dVBE packet, counts N - 1 decisions and adds
the N-th as half a count, and the second half inverts every packet and the comparator's sense. Its
final integrator state is spread evenly over one packet, so COUNT - 2 N mu of an ideal loop lies between
0 and about 2 half counts, with a mean of 2 (1 - mu): about +1 at mu = 0.49. The residue as first
defined (COUNT less 2 N times the front end's ratio) therefore exceeds one half count in an ideal loop
in about half of all cases. ``tests/test_ideal_loop.py`` holds that band.

Fix (first attempt): the readout takes mu = (COUNT - 2) / (2 N - 2) (``scripts/measure.py``,
``mu_of_count``), which removes the mean bias for every mu; what is left of an ideal loop is its
quantization, within about +-1 half count (+-1.4 near mu = 0.33). The conversion bench prints the
residue of that mu, ``residue_half_counts``, and COUNT less 2 N times the ratio as before,
``count_residue_half_counts``. The recorded counts of the six samples, read again with this readout
(no new simulation):

=====================  =====  =============  ==========  ==============  ================
run                    COUNT  front end (C)  reads (C)   residue before  residue after
=====================  =====  =============  ==========  ==============  ================
no mismatch (CI)       1002   27.25          26.84       -0.34           -1.36
sample 1               1004   27.18          27.44       +1.88           +0.86
sample 2               1006   27.19          28.04       +3.84           +2.82
sample 3               1005   27.07          27.74       +3.26           +2.24
sample 4               1006   27.53          28.04       +2.72           +1.70
sample 5               1005   27.34          27.74       +2.35           +1.33
sample 6               1005   27.08          27.74       +3.22           +2.21
=====================  =====  =============  ==========  ==============  ================

For each sample's own ratio the ideal loop gives two neighbouring counts over OTA offsets of -5 to +5 mV
(1003 or 1004 for the nominal run and samples 1, 2 and 5, 1002 or 1003 for samples 3 and 6, 1004 or 1005
for sample 4). The circuit counted up to two half counts above that with mismatch and one below it
without, so a second cause sits in the circuit.

2. VCM left unsettled at the sampling instant
---------------------------------------------

``tests/cases/short_halves.patch`` (128-cycle halves) and ``tests/cases/offset_probe.patch`` were applied
to a copy, and ``tests/cases/residue_trace.py`` ran its chopped conversions with the OTA probe at 0,
+3 and -3 mV and the comparator probe at +10 mV. It prints the front end per half, the summing node at
the end of phase 2 by packet, and the integrator's step by the previous and the present packet, taken
from OUT - 2.04 INTN late in phase 1 (that sum drifts by up to 3 mV within phase 1, so the steps are
good to about that). Before the fix:

- The integrator's step depended on the packet before it: in the first half a dVBE packet stepped
  +60.66 mV after a dVBE packet and +63.31 mV after a VBE packet; in the second half -60.53 and -65.14 mV.
- VCM at the end of phase 1, where the top plates sample it, sat at 495.74 mV after a dVBE packet and
  493.90 mV after a VBE packet in the first half, and 493.60 and 496.07 mV in the second, against about
  494.55 mV settled: a 1.8 to 2.5 mV difference that follows the previous packet and changes sides with
  the chopping. At the start of phase 1 the returning bottom plates kick VCM through C_A and C_V
  (+15 mV after a dVBE packet, -10 to -16 mV after a VBE packet), and the one-unit weak-inversion
  follower (1/gm near 40 kohm on 4 pF, 160 ns, and only its 1 uA sink against a rise) has not recovered
  when phase 1 ends.
- A run with gear integration gave the same figures to 0.03 mV and the same COUNT, so this is not
  integration ringing.
- Counts of the short runs: 252, 252 and 251 half counts for 0, +3 and -3 mV, where the ideal loop gives
  252, 251 and 251; the comparator probe changed nothing (252).
- The front end read 20 ns before phase 1 ends differs between the halves by 0.07 mV in VBE and
  0.09 mV in dVBE here, and by 0.17 and 0.18 mV over the CI run's 1024 cycles, because in the second
  half C_A and C_V sit on the low emitter through phase 1. The conversion bench averages both halves,
  so its prediction carries that.

Fix (second attempt): the VCM follower and its sink are four units (``cir/bias.sp``), 1/gm near 10 kohm
on the same 4 pF. The ``bias`` bench at tt gives VCM 0.4945 V as before, its output impedance 8.4 kohm
at 10 kHz and the bias loop's phase margin 67.1 degrees; the supply current rises by about 3 uA.

Its runs, with the readout of the first fix:

- ``tests/cases/residue_trace.py`` (128-cycle halves) at 0, +3 and -3 mV: COUNT 252, 252 and 252
  against the ideal loop's 252, 251 and 251. The front end now reads the same in both halves (VBE
  632.657 and 632.651 mV, dVBE 42.119 and 42.124 mV), but VCM at the end of phase 1 still follows the
  previous packet, 493.73 against 495.22 mV, and its trace overshoots to 495.4 mV after the kick and
  then falls slowly through the rest of phase 1: the kick now reaches the follower's gate, CMREF,
  through the four followers' gate capacitance, and that node is held only by the 1 uA that sets it.
- ``make mismatch-conversion`` in a copy with this fix (``residue-follower.txt``):

  =====================  =====  =============  ==========  ==================
  run                    COUNT  front end (C)  reads (C)   residue (readout)
  =====================  =====  =============  ==========  ==================
  no mismatch            1003   27.13          27.14       +0.04
  sample 1               1003   27.18          27.14       -0.13
  sample 2               1002   27.04          26.84       -0.66
  sample 3               1004   27.08          27.44       +1.18
  sample 4               1003   27.50          27.14       -1.22
  sample 5               1004   27.22          27.44       +0.72
  sample 6               1005   26.89          27.74       +2.82
  =====================  =====  =============  ==========  ==================

  The residues now take both signs around a mean of +0.45 half count, where they were +0.86 to +2.82
  after the first fix alone, but three samples still lie beyond +-1 half count. In the 1024-cycle run
  without mismatch the second half still reads dVBE 0.10 mV above the first (0.18 mV before).

Fix (third attempt): a 4 pF capacitor holds CMREF (``cir/bias.sp``, ``xcmrefcap``). The ``bias`` bench at
tt gives VCM 0.4945 V and a phase margin of 67.1 degrees; the ``startup`` bench at slow settles in
58.8 us (46.1 before, limit 100), because CMREF now charges through its 1 uA at power-up.

Its runs, with the readout of the first fix and the four-unit follower of the second:

- ``tests/cases/residue_trace.py`` (128-cycle halves) at 0 mV: COUNT 252 against the ideal loop's 252.
  VCM at the end of phase 1 now reads 494.566 mV after a VBE packet and 494.555 mV after a dVBE
  packet in the first half (494.591 and 494.542 mV in the second), and it moves by 0.16 to 0.22 mV
  from the end of phase 1 to the end of phase 2 whatever the packet. The integrator's dVBE step is
  +62.339 mV after a dVBE packet and +62.355 mV after a VBE packet (60.66 and 63.31 mV before the
  second fix); the front end reads VBE 632.657 and 632.649 mV and dVBE 42.117 and 42.124 mV in the
  two halves.
- ``make mismatch-conversion`` with this fix (``mismatch-conversion.txt``):

  =====================  =====  =============  ==========  ==================  ======================
  run                    COUNT  front end (C)  reads (C)   residue (readout)   COUNT less 2 N ratio
  =====================  =====  =============  ==========  ==================  ======================
  no mismatch            1003   27.10          27.14       +0.12               +1.14
  sample 1               1003   27.13          27.14       +0.04               +1.06
  sample 2               1003   26.99          27.14       +0.48               +1.51
  sample 3               1003   26.88          27.14       +0.84               +1.86
  sample 4               1003   27.32          27.14       -0.62               +0.40
  sample 5               1004   27.18          27.44       +0.87               +1.89
  sample 6               1003   27.07          27.14       +0.24               +1.26
  =====================  =====  =============  ==========  ==================  ======================

  Every residue now lies within one half count, and COUNT less 2 N ratio lies within the ideal loop's
  band of 0 to 2. The six samples read 27.14 to 27.44 C at 27 C.
