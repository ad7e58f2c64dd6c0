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
     - high after a conversion until the next START; COUNT and DONE also follow the trim's own conversions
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
(``scripts/readout_constants.py``): A = 686.6599, C = -73.4901 and B = 291.5963. The factor
800 / (768 + code) removes the trimmed alpha from the numerator. Taking 2 from COUNT removes the bias
that COUNT carries in an ideal loop, because each half starts from the threshold with a delta-VBE
packet.

Timing
------

.. list-table::
   :header-rows: 1

   * - Operation
     - Cycles from START or TRIM_START to DONE or TRIM_DONE
     - Time at 1 MHz
   * - fast conversion (FINE low)
     - 1027
     - 1.03 ms
   * - fine conversion (FINE high)
     - 8195
     - 8.20 ms
   * - heater-assisted trim
     - about 917,560
     - 0.92 s

The cycle counts are those of the logic bench (``rtl``), which also checks that a conversion started on
the cycle after TRIM_DONE runs at the new code and that conversions run back to back with FINE changed
between them.

Trim
----

The trim runs once, in production, at an ambient near 27 C with VREF applied and VHEAT at 1.8 V. TRIM_START
sets the code to 32 and runs three 65536-cycle conversions at ambient (V1a, T1, V1b), turns the heater on
for 2^19 cycles, runs V2a, T2 and V2b at the heated point and turns the heater off. V counts VBE against
VREF and T counts alpha(32) dVBE against VREF. Because VBE + alpha dVBE is the same at both points, the
code follows from the counts alone:

    code = floor((800 dV2 + dT) / (2 dT)) - 768,    dV2 = V1a + V1b - V2a - V2b,    dT = T2 - T1

in half counts, so neither the heated temperature nor VREF needs to be known. The code is written only if
dT lies within 7540 to 10200 half counts (a rise of 34 to 46 C), dV2 is positive, the two V counts of each
point differ by at most 20 half counts and the code lies within 0 to 63. Otherwise the code stays at 32
and TRIM_FAIL rises with TRIM_DONE. A heater that did not heat, a rise far from 40 C or a die still
drifting therefore never leaves a wild code. The code can be read from TRIM_CODE, stored off chip, and
loaded again after power-up with TRIM_LOAD.

C_V's and C_R's top plates switch in every conversion and trim conversion, and the one of the two that a
conversion does not move rests on BASE (C_V in T) or VREFN (C_R in a normal conversion). Their plates
couple to each other in the array, and with these states trim V and trim T measure the alpha that a
conversion uses to within 0.002 % at every corner (``bank`` bench, extracted sampler).

Accuracy
--------

Every accuracy figure below comes from the real-number model (``model/``), which runs the RTL of
``ilotrim_digital`` around the charge balance of each cycle. Its parameters come from block simulations
at the corner: the front end with the extracted core in its twelve DEM states from 0 to 110 C, the
sampler's capacitors at every code, the OTA's gain and offset with its integrator load, and the
comparator's threshold. The corners are those of the specification (tt: 1.8 V; slow: ss, 1.62 V, high
resistors and capacitors; fast: ff, 1.98 V, low resistors and capacitors). Each part is trimmed at 27 C
with the heater's rise at 35, 40 and 45 C, and the trimmed error is the worst of the three.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - error after trim, fine mode, 0 to 110 C (C)
     - 0.50
     - 0.75
     - 0.64
     - 1.5 (0.75 stretch)
   * - error after trim, fast mode, 40 C rise (C)
     - 0.64
     - 0.89
     - 0.86
     - recorded
   * - error untrimmed, typical code 31, fine mode (C)
     - 0.12
     - 0.45
     - 0.64
     - recorded
   * - error after a trim at an ambient of 25 C / 29 C, 40 C rise, fine mode (C)
     - 0.42 / 0.22
     - 0.17 / 0.45
     - 0.64 / 0.07
     - recorded
   * - trim codes for rises of 35 / 40 / 45 C
     - 30 / 31 / 33
     - 29 / 30 / 32
     - 31 / 32 / 33
     -
   * - fine-mode step, widest interval with one COUNT (C)
     - 0.056
     - 0.055
     - 0.068
     - 0.15
   * - fast-mode step (C)
     - 0.42
     - 0.53
     - 0.65
     - 1.0

The steps are the model's with the threshold of the comparator bench; the step changes with the
threshold, and the threshold in the running loop differs from it (signoff/pending).

Source: ``make model-plots`` (``doc/runs/model-corners.txt``), extracted core, sampler and OTA, the
other blocks as schematics. At slow the worst trimmed error (0.749 C, the 45 C trim) sits just inside
the 0.75 C stretch limit. The plot below is generated by ``scripts/plot_model.py`` from the same runs.

.. image:: model_error.png

The untrimmed error is small at tt because the readout constants were fitted there. A trim with a
35 C or a 45 C rise lands one or two codes away from the 40 C trim, because VBE bends between the two
trim points, and those trims set the worst error. After a trim at an ambient 2 C off the 27 C for which
the readout was fitted, the error reaches 0.64 C (fast, 25 C, where that trim writes the code of the
35 C rise).

COUNT carries a bias in an ideal loop, because the two chopped halves mirror each other: COUNT/(2N) - mu
spans 0.69, 0.82 and 0.96 counts of N over 0 to 110 C at tt, slow and fast (``count_bias.txt`` of the
model run). The readout removes it with mu = (COUNT - 2)/(2N - 2), and the error rows above use that
readout.

On transistors, one 1024-cycle conversion of the whole circuit at tt and 27 C gives COUNT 1003 at code 31
and reads 27.14 C (``conversion`` bench, extracted core, sampler and OTA, CI of commit 3c1e7cc, as in
those of 8124a7f and fc45ffb with the sampler and OTA as schematics). The model and the
transistors agree on the ones of a 128-cycle bitstream within one count at every corner and in every
mode but trim T at slow, where they differ by two (``loop`` bench, limit two counts).

Mismatch
--------

``make model-mismatch`` runs the model bench at tt over twenty fixed-seed mismatch samples of every
block simulation (``doc/runs/model-mismatch.txt``, each sample's figures listed there), each with its
own three trims. All twenty ran. In nine of them some points of the front-end table needed the
transient operating point (up to 14 of 108 points), and every such point settled within 0.05 % of
PTAT. Over the twenty:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Worst sample
   * - error after trim, fine mode, worst of the three rises (C)
     - 0.59
     - 0.15
     - 1.03
     - 0.92
   * - error after trim, fast mode (C)
     - 0.76
     - 0.15
     - 1.22
     - 1.09

The samples carry OTA offsets of -2.3 to +2.5 mV and comparator thresholds of -18.9 to +17.0 mV. The
chopped halves cancel both. The trim codes move by up to two codes from the nominal 30, 31 and 33, and the
sigma is the sample's (n - 1).

Heater
------

The heater is a res_generic_po serpentine outside the core, switched by an nfet from VHEAT to HEATN.
It draws 94.5 mA at tt, about 170 mW, only while HEAT_EN is high during a trim (``heater_current``
bench; 84.8 to 103.7 mA over the crossed corners in ``doc/runs/crossed.txt``). The trim accepts a rise of 34 to 46 C, which covers the specified 40 C +- 5 C with
1 C to spare, and fails otherwise. The die's rise is a bench model (first order, 50 ms), not a thermal
simulation.

Supply current and noise
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - supply current, heater excluded (uA)
     - 52.6 (46.00 analog, 6.6 logic)
     - 
     - 
     - 80
     - analog from a transient of the whole circuit with the extracted core, sampler and OTA over 24
       converting cycles, logic from OpenSTA on the synthesised ``ilotrim_digital``, ``idd`` bench in
       the CI run of commit 3c1e7cc
   * - fine-mode noise (C rms)
     - 0.026
     - 0.025
     - 0.030
     - 0.05 (stretch)
     - estimate from ``.noise``, not from a transient, ``noise`` bench
       (CI of commit 3c1e7cc, extracted core,
       sampler and OTA)

The noise is an estimate, because ngspice has no periodic noise analysis. Each cycle the integrator
takes the charge of C_V and C_A, with C_R's top plate switched beside them, and three parts of it are
noise:

* the kT/C noise sampled on C_V, C_A and C_R in phase 1, kT (C_V + C_A + C_R) in charge;
* the front end's noise, from ``.noise`` of VBE and of dVBE at the emitters up to 1 GHz, with dVBE's
  scaled by alpha;
* the summing node's noise at the end of phase 2 on C_V + C_A + C_R. It is taken from ``.noise`` of
  the OTA in its phase-2 loop, with a sampler's C_V, C_A and C_R on the summing node, its in-loop switch and
  C_int, the hold capacitor and the comparator's input, so it follows the closed loop's own bandwidth
  and holds the OTA, VCM and the switches. The hold capacitor and C_int stay on the node, and their
  share of its noise cancels from cycle to cycle.

The three add in power per cycle and average over the 8192 cycles of a fine conversion. The summing
node's term is the largest, 4.2 mV of 4.8 mV per cycle at tt in units of C_V.

Implementation
--------------

The bipolar core and its six unit sources are drawn common-centroid with Magic (``layout/core.tcl``,
47.4 x 60.8 um), and so are the sampler's unit-capacitor array with its switches (``layout/sampler.tcl``,
about 19,900 um2) and the integrator OTA (``layout/ota.tcl``, 66.3 x 52.5 um). The other analog blocks are
schematics. C_V and C_R are 6 units of one 2.8 um MIM square, and C_A is 81 units plus a bridged
6-bit bank, so that alpha(code) = (768 + code) alpha(32)/800 holds at every corner. Beside them C_int
(1 pF) and a 2 pF hold capacitor sit on the summing node, which keeps the OTA loop at 62 degrees of
phase margin or more with or without a sampling capacitor on the node (``make ota-states``, extracted
OTA, tt, slow and fast at 0 and 110 C).
``ilotrim_digital`` goes through the OpenROAD flow on sky130hd: 2385 cells on a die of 193.9 um square, setup slack 4.46 ns and hold slack 0.15 ns at
the worst of the slow and fast corners with a 5 % derate, and no routing violation (``flow`` bench, CI of
commit 3c1e7cc).

.. image:: core_layout.png

.. image:: sampler_layout.png

.. image:: ota_layout.png
