ilotrim datasheet
=================

ilotrim is an on-die temperature sensor macro for SKY130. It converts the die temperature from 0 to
110 C into an 18-bit count with a first-order incremental switched-capacitor delta-sigma modulator that
balances the VBE of a pnp_05v5 against alpha times the delta-VBE of a 1:5 pair. Alpha is trimmed once,
in the analog domain, by a 6-bit bank on the delta-VBE sampling capacitor, and the trim code is found
on chip by a heater-assisted bandgap trim that needs neither a known heated temperature nor an accurate
reference. The macro runs from 1.62 to 1.98 V with a 1 MHz clock.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VHEAT, HEATN
     - supply
     - heater drive (1.8 V, about 95 mA while the heater is on) and its own return, kept apart from VSS
   * - VREF, VREFN
     - in
     - 1.2 V bench reference and its sense return, sampled only during the trim
   * - CLK
     - in
     - 1 MHz
   * - RST_N
     - in
     - asynchronous reset: stops a conversion or trim, turns the heater off and sets the code to 32
   * - FINE
     - in
     - 0 for a 1024-cycle conversion, 1 for 8192 cycles
   * - START
     - in
     - starts one conversion
   * - TRIM_START
     - in
     - starts the heater-assisted trim
   * - TRIM_LOAD, TRIM_IN[5:0]
     - in
     - loads a stored trim code
   * - TEST_MODE[1:0]
     - in
     - test access, tied low in use: 1 or 2 with START runs one 65536-cycle trim V or trim T conversion
   * - COUNT[17:0]
     - out
     - half counts of the last conversion
   * - DONE
     - out
     - high after a conversion until the next START
   * - TRIM_DONE, TRIM_FAIL
     - out
     - end of a trim, and whether its code was rejected
   * - TRIM_CODE[5:0]
     - out
     - code in use
   * - BS
     - out
     - bitstream, for test

START, TRIM_START and TRIM_LOAD are taken only while no conversion or trim runs. A START in the same
cycle as a TRIM_START wins.

Operation
---------

A conversion runs as two halves from a reset integrator, each of N/2 integrating cycles and one reset
cycle. The second half inverts every packet and the comparator's sense, so the integrator's offset and
the top-plate injection cancel in the count. COUNT holds the ones of both halves in half counts plus
each half's final residue decision.

The temperature is read as

    mu = (COUNT - 2) / (2 N - 2),    mu' = mu 800 / (768 + code),    T = A mu' + C mu'^2 - B

with N = 1024 or 8192. The constants are the same for every part, fitted once at the typical corner
(``scripts/readout_constants.py``): A = 687.0009, C = -73.7823 and B = 291.6918. The factor
800 / (768 + code) removes the trimmed alpha from the numerator. Taking 2 from COUNT removes the bias
that COUNT carries in an ideal loop, because each half starts from the threshold with a delta-VBE
packet.

TIMING
