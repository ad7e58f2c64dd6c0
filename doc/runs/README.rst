Recorded runs
=============

Runs too long for CI, kept as the tool printed them. Each was made on the schematic with the commit
that adds or changes its file; rerun the make target to renew it.

.. list-table::
   :header-rows: 1

   * - File
     - Command
     - What it shows
   * - ``core-corners.txt``
     - ``make core-corners``
     - alpha_chord and the typical code at tt, slow and fast, and the emitter leakage (leak_na, about
       0.05 nA at the fast corner against the 0.6 nA budget)
   * - ``bank-corners.txt``
     - ``make bank-corners``
     - C_A(code)/C_V at every code at tt, slow and fast, with alpha_32, its error against 14.4 and the
       worst DNL and INL. The tool's summary line stops after 25 codes, and the deck's own lines follow it
   * - ``heater-review.txt``
     - ``make heater-review``
     - ones of 128 trim V and trim T cycles at tt with the heater off and at full current (about
       95 mA), die temperature held; trim V agrees exactly and trim T by one count
   * - ``mismatch-loop.txt``
     - ``make mismatch-loop``
     - the ``loop`` bench over three fixed-seed mismatch samples at tt, failures included. The 128
       cycles run in the first half alone, so nothing cancels the OTA and comparator offsets there: the
       convert and trim T counts spread by 10 counts (sigma) and miss the 3-count limit, while trim V,
       whose packets use only C_V and C_R, stays within 1.5 counts. A full conversion chops this offset
       out; the model is to carry it for the model_agreement row
   * - ``mismatch-conversion.txt``
     - ``make mismatch-conversion``
     - the tt conversion over two fixed-seed mismatch samples, at the typical trim code: COUNT 1006 and
       1007 against 1003 without mismatch, readings of 28.35 and 28.65 C at 27 C (the second is outside
       the 1.5 C of the conversion row, which is held without mismatch). The unchopped offset of about
       10 counts in 128 cycles would be about 80 half counts over a conversion, so chopping removes most
       of it; what is left has not been separated from the front end's own mismatch, which a trim
       would absorb
