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
   * - ``heater-review.txt``
     - ``make heater-review``
     - ones of 128 trim V and trim T cycles at tt with the heater off and at full current (about
       95 mA), die temperature held; trim V agrees exactly and trim T by one count
   * - ``mismatch-loop.txt``
     - ``make mismatch-loop``
     - the ``loop`` bench over three fixed-seed mismatch samples at tt, with the OTA's tail and folding
       sinks as separate unit instances. The 128 cycles run in the first half alone, so nothing cancels
       the OTA and comparator offsets there. Sigma over the samples: 4.0 counts for ones_convert, 3.5
       for ones_trim_t, 0 for ones_trim_v (68 in every sample) and 2.6 for count_error, whose worst
       sample is 6.4 counts against the 3-count limit. Without mismatch, convert reads 63 ones where the
       grouped record read 62 (count error +0.41 against -0.59), although the OTA's tt figures did not
       move. Made before the start-up change of the bias, which leaves its operating point unchanged
   * - ``mismatch-loop-grouped.txt``
     - ``make mismatch-loop``, before the change
     - the same run with the tail (m=16) and the folding sinks (m=11) as grouped devices, whose copies
       share one mismatch draw and overstate the offset. Sigma: 10.4 counts for ones_convert and
       ones_trim_t, 1 for ones_trim_v and 5.1 for count_error (worst 12.6)
   * - ``mismatch-conversion.txt``
     - ``make mismatch-conversion``
     - the tt conversion over two fixed-seed mismatch samples, at the typical trim code: COUNT 1006 and
       1007 against 1003 without mismatch, readings of 28.35 and 28.65 C at 27 C (the second is outside
       the 1.5 C of the conversion row, which is held without mismatch). The unchopped offset of about
       10 counts in 128 cycles would be about 80 half counts over a conversion, so chopping removes most
       of it; what is left has not been separated from the front end's own mismatch, which a trim
       would absorb. Made with the OTA's grouped devices
