Offset probe of the conversion residue
======================================

``tests/cases/offset_probe.patch`` was applied by hand to four copies of the project at the commit that
adds it, each with one probe source set, and each copy ran ``signoff sim signoff/ilotrim.toml
conversion --corner tt`` (extracted core, no mismatch). The residue is COUNT less 2 N times the ratio
that the run's own sampled front end predicts, in half counts.

=====================================  =====  ===========  ========================
probe                                  COUNT  reading (C)  residue (half counts)
=====================================  =====  ===========  ========================
none (CI run)                          1002   27.14        -0.34
OTA input offset +3 mV                 1004   27.74        +1.83
OTA input offset -3 mV                 1005   28.05        +2.68
comparator reference offset +10 mV     1003   27.44        +0.64
comparator reference offset -10 mV     1001   26.84        -1.22
=====================================  =====  ===========  ========================

An OTA offset of either sign raises the residue by 2.2 to 3.0 half counts, as mismatch does in every
sample of ``mismatch-conversion.txt`` (+1.9 to +3.8). Chopping cancels the offset's first-order charge,
but an even-order effect of it remains. The comparator's offset moves the residue by about one half count
for 10 mV, with its own sign. The mechanism inside the integrator has not been traced yet.

These runs predate the fixes of ``residue-trace.rst`` (the readout without the ideal loop's bias and the
held VCM follower) and were not rerun after them.
