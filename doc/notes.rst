Design notes
============

Failures met while building the first whole circuit, with their cause and the fix taken. Figures name
the run that gave them. The sections before the drawn core are from the schematic.

PNP count per side
------------------

With seven W3p40L3p40 per side the ``core`` bench at tt gave an alpha_chord of 14.49, which puts the
typical trim code at 37. Six per side gave 14.387 and code 31, so each PNP is six devices. Cause: the
current density sets the curvature of VBE, and with it the chord alpha. (``signoff sim signoff/ilotrim.toml
core --corner tt``, both counts.)

Logic outputs lost above 32 bits
--------------------------------

The control logic first ran in d_cosim with a single 51-bit output vector. ngspice hung whenever any of
bits 19 to 31 was high, and a 64-bit port carried only its low 32 bits. Cause: the Icarus bridge packs one
32-bit word per port. Fix: the cosim wrapper drives two 32-bit output ports, padded with 13 unused bits.
A port sweep of constant patterns in a logic-only deck showed both faults and the fix.

Time reversal errors from the Icarus bridge
-------------------------------------------

A 40 us whole-circuit run printed "time reversal ... in Icarus Shim VPI" nine times. Cause: the bridge
reports an error when the analog solver rejects a step and falls back by more than one logic tick, and the
tick was 1 ps. Fix: the cosim wrapper sets a 100 ns timescale, longer than any step the benches allow
(50 ns). Outputs still take the time of the input that caused them. The same run then printed no error.

A missing logic image runs silently
-----------------------------------

When d_cosim cannot open its Icarus image, ngspice prints one line and simulates with every logic output
held low. Every whole-circuit bench therefore checks that the logic ran: ``conversion`` needs DONE high
and ``loop`` needs the integrator reset to be released, or the run fails. The same happens when the project
lies under a path with capitals, because ngspice lowercases the image path in ``sim_args``: a ``loop``
run from a copy in ``/tmp/varA`` looked for ``/tmp/vara/build/rtl/ilotrim_digital_cosim.vvp`` and failed
with the integrator reset never released. Clone to a lowercase path.

Transient run time
------------------

The first 40 us run took over 14 minutes of CPU. Causes: the benches used a 5 ns print step, which ngspice
also takes as the largest time step, and XSPICE cuts TRTOL from 7 to 1 once digital bridges are present.
Fixes: a 50 ns step, ``set xtrtol=7`` and the KLU solver. The same 40 us then took 54 s. The drivers
lost their cross-coupled steering latches (two inverters now set the make-before-break order), which took
36 transistors out of the transient.

Integrator between phases
-------------------------

In phase 1 no sampling capacitor is on the summing node, so with C_int alone the OTA ran at a feedback
factor near one and a light load. The first 40 us tt run showed the summing node swinging by up to
150 mV through phase 1, growing rather than decaying, and a 34 mV step on OUT when PH2E fell, just as
the comparator is strobed. Phase 2 still settled to within 1 mV, but phase 1 took half of all time
points. Fix: a fixed 1 pF hold capacitor from the summing node to VSS holds the feedback factor near 0.5
in phase 1 and 0.27 in phase 2. The same run then held OUT within 15 mV through phase 1, settled phase 2
to within 0.3 mV by its end, and needed 125 time points a cycle instead of 210. The ``ota`` bench carries
the hold capacitor in its load (phase margin 74.5 degrees, unity gain 6.1 MHz, settling 143 ns at tt).
The hold capacitor is now 2 pF (Phase margin between the phases, below).

Loop bench sampling instant
---------------------------

The first ``loop`` run at tt read the emitters 40 ns into phase 2, where C_V joining the low emitter
pulls it down by 190 mV, and reported a count error of 35. Fix: the emitters are read 20 ns before phase 1
ends, on the CLK grid. ``tests/test_loop.py`` now holds a waveform with a phase-2 dip. The same data then
gave count errors of +2.45 (convert), -0.47 (trim V) and +1.86 (trim T).

Solver tolerance
----------------

With ``reltol=2e-3`` the 128-cycle convert and trim T runs at tt gave 59 ones where ``reltol=1e-3`` gave
64, so the tolerance was left at the default for every whole-circuit bench.

Noise bench input
-----------------

ngspice's ``noise`` needs an input source with an AC value even when only output noise is used, and failed
on the supply source. The bench now has its own reference source.

Output redirect in a measure expression
---------------------------------------

The first full tt conversion finished its transient and its measures, then failed to print COUNT:
ngspice's control language takes ``>`` inside ``let`` as an output redirect. The conversion deck now uses
``gt``. Read from that run's measures by hand, COUNT was 1003 at code 31, a reading of 27.44 C at
27 C (``signoff sim signoff/ilotrim.toml conversion --corner tt``, before the fix).

Trim bank against the MIM edge
------------------------------

The first ``bank`` runs had code 31 above code 32 at every corner, with ``dnl_worst_step`` at -1.68 (tt),
-2.78 (slow) and -0.58 (fast) and alpha_32 at 14.411, 14.418 and 14.404. Cause: the kit's MIM model is
an area term on (W + dW)(L + dW), with dW = 0.15 um at tt, 0.245 um with cap high and 0.055 um with cap
low. The bank's small squares carry far more of this edge than the unit, and the excess moves with the
corner.

Single squares sized for their exact value at tt, with a fixed part of the unit's edge share, held
alpha_32 within 0.034 % at both corners but gave a DNL of -1.02 at slow and +1.11 at fast, both at
code 32. The 31 steps of bits 0 to 4 carry more edge than the 32 of bit 5, and this transition is where
the typical codes sit.

Fix: every bit is built from the same 1.2201 um square of two steps (3.75 fF at tt), and bit 0 is two
1.2543 um squares in series, grown for the switch capacitance on their middle node. The steps are then
equal at every corner. Bit 5's sixteen squares carry more edge than 0.576 C_u of unit squares, so the fixed
part carries less: 8 unit squares and squares of 14.0353 um and 9.9725 um (3.859 and 1.965 C_u), solved
so that the fixed part and bit 5 together have the unit's area and edge at tt. ``make bank-corners``
then gave:

======  ========  ==================  ==============  ==============
corner  alpha_32  alpha_32_error_pct  dnl_worst_step  inl_worst_step
======  ========  ==================  ==============  ==============
tt      14.4000   -0.0001             0.001           -0.001
slow    14.4020   +0.0137             +0.117          -3.64
fast    14.4020   +0.0138             -0.115          +3.54
======  ========  ==================  ==============  ==============

The step itself follows the small squares' edge (11.4 % larger at slow, 11.1 % smaller at fast), which
is the whole DNL and gives the INL at the ends of the code range. Near code 32 the INL grows by 0.11
step for each code away from 32. The ``core`` bench at tt gave the same alpha_chord (14.387) and typical
code (31) as before, and ``make readout-check`` passed. The 1.22 um squares meet the kit's capm.1 width
rule (1.0 um) but lie below the 2.0 um smallest size of its Magic cell generator for cap_mim_m3_1.

Contacts drawn as bare areas
----------------------------

The first draft of ``layout/core.tcl`` painted each via as an area with its metals drawn to the same edge.
Magic's full rules then gave 268 errors, all of them metal enclosure of mcon, via1 and via2. Cause: Magic
places the cuts inside a contact area with only the minimum surround, and the 0.06 um enclosure on two
sides (met1.5, via.5a) and the via2 surround need metal beyond the area. Fix: the script draws both metals
0.06 um beyond every contact area, and the switch gate pads were widened to 0.4 um so that via1 and via2
keep their least width, which moved the unit columns to a 5.2 um pitch to keep metal3 lines 0.3 um apart.
Magic's DRC at the end of the script then found nothing.

Base shorted to the substrate
-----------------------------

The first extraction failed with "the ports VSS and BASE are shorted (that net is the substrate's)"
(``signoff extract signoff/core.toml core``). Cause: the base contact of each array column was one mcon area
from the bottom to the top active row. A contact area carries local interconnect, so between two rows it
joined the base rings to the collector rings that lie there. Fix: one contact area per transistor, inside
its own base strip. The same command then matched.

Guard ring implant spacing
--------------------------

With the substrate ring 0.5 um from the PNP array, KLayout's deck gave 26 violations of psdm.1 (p+ implant
spacing 0.38 um) along the array's edge, while Magic's rules passed. Cause: the kit's PNP cell carries its
p+ implant out to the cell's edge, and the ring's own implant grows 0.125 um beyond its tap, which left
0.375 um between them. Fix: the ring sits 0.7 um from the array. ``signoff run signoff/core.toml --only drc,lvs,pex`` then passed all three.

Grouped devices in the OTA
--------------------------

The OTA's tail was one device with m=16 and each folding sink one with m=11. ngspice gives all copies
of an m device one mismatch draw, so each group had the mismatch of a single unit, 3.3 to 4 times
that of the drawn group. The unchopped 128-cycle loop over three mismatch samples at tt spread by 10.4
counts (sigma) in convert and trim T. Fix: every unit of the tail and the sinks is its own instance,
of the same w and l, since the width bins shift Vth. The tt ``ota`` and ``bias`` figures did not move
(79.1 dB, 74.5 degrees, 67.0 degrees for the bias loop), and the same loop run then spread by 4.0
counts in convert and 3.5 in trim T (``make mismatch-loop``, both records in ``doc/runs``). Its worst
sample still misses the 3-count bitstream limit by 3.4 counts, because nothing chops the offset in
those 128 cycles.

Start-up cycling at a fast, cold, high supply
---------------------------------------------

The first crossed-corner run (``signoff run signoff/crossed.toml``) found the bias cycling at ff, 0 C
and 1.98 V. After the 10 us supply ramp the unit current rose to about 3.3 uA, fell back to zero, and
the leg fired again about 200 us later, so ``startup`` read 10000 us. Started from the held
zero-current state, the same corner settled in 8 us. The startup deck was then run by hand over ff,
tt, ss, sf and fs at 0 and 110 C, 1.62 and 1.98 V, with high, low and typical passives. It cycled only
at 0 C and 1.98 V: at ff with high and typical passives, and at tt and fs with high passives.

Cause: the start-up pull-up is driven by VDD minus NBIAS, so its current is largest at a fast, cold,
high supply (about 130 nA at the operating point there, against 3 nA at the slow corner). The
quarter-unit sense device overcame it only near the final current. By then the leg had pulled PBIAS
and PCASC far enough to overshoot the final current, the op-amp drove PBIAS back through the
operating point into the zero-current state, and the leg waited for NBIAS to sag before firing again.

Fix: the sense device is three quarters of a unit (w=3 l=8). The same sweep then settled at every
point, within 48.5 us (ss, 0 C, 1.62 V, typical passives), and the second crossed-corner run
(``make crossed``) met every row. A sense device of w=1.5 still cycled at ff, 0 C, 1.98 V with high
passives, and one of w=2 passed, so w=3 was taken for margin. The leg now lets go at a lower current,
which slows the start at the slow corner from 24.6 to 46.1 us (limit 100) and at tt from 11.1 to
20.4 us (``signoff sim signoff/ilotrim.toml startup``). The planted start-up fault still leaves the
bias at zero current.

Settling of the VBE packet read through ringing
-----------------------------------------------

The ``loop`` bench's new settling figure read -3.3 mV at the slow corner on the extracted core, against
0.1 mV: the single-unit emitter, read 10 ns before phase 2 ends in a VBE packet, sat well below its value
in phase 1. Its raw points showed why. Through phase 2 the emitter alternated between about 685 and
689.5 mV from one 45 ns step to the next, around 687.5 mV, which is trapezoidal integration ringing on a
node whose time constant (26 kohm and about 110 fF) is far shorter than the step. Fix: the recorded
settling run integrates with gear (``make settling-slow``), which read 0.0095 mV with the same 56, 73
and 57 ones as the trapezoidal run. The CI runs stay trapezoidal, so their settling figure is not the one
to read; gear costs twice the CPU there (``doc/runs/integration.rst``).

Residue of the mismatch conversion
----------------------------------

The six-sample mismatch conversion (``make mismatch-conversion``, extracted core) left residues of +1.9 to
+3.8 half counts in every sample, against -0.34 without mismatch, so the samples read 0.7 to 1.3 C high
while their front ends alone predict 0.1 to 0.5 C. The bank bench over six mismatch samples ruled out the
sampler's capacitors (alpha_32 sigma 0.061 %, either sign), and probe runs with a known OTA offset of +3
or -3 mV raised the residue of the nominal run by 2.2 to 3.0 half counts (``doc/runs/offset-probe.rst``).
The trace (``doc/runs/residue-trace.rst``) found two causes.

First, the residue as defined carries the ideal loop's own bias: each half starts from the threshold
with a dVBE packet, so COUNT exceeds 2 N mu by 2 (1 - mu) half counts on average, about one, and spans 0
to 2 (``scripts/ideal_loop.py``). Fix: the readout takes mu = (COUNT - 2) / (2 N - 2).

Second, VCM was not settled where the top plates sample it. At the start of phase 1 the returning bottom
plates kick VCM through C_A and C_V, upward after a dVBE packet and downward after a VBE packet, and the
one-unit weak-inversion follower (1/gm near 40 kohm on 4 pF) left 1.8 to 2.5 mV of it at the end of phase
1, a different amount after each packet. The packet charge thus depended on the packet before it by
2.6 mV of integrator step in 60, and an OTA offset, which shifts the two chopped halves' densities apart,
changed how often each pair occurred. A four-unit follower settled faster but let the kick reach its
gate, CMREF, through the larger gate capacitance, and VCM then overshot and crept back through phase 1
(1.5 mV of packet dependence left; residues -1.22 to +2.82 over the six samples). Fix: four units of
follower current and a 4 pF capacitor holding CMREF. VCM at the end of phase 1 then differs by 0.01 to
0.05 mV between the packets, and the integrator's step no longer depends on the packet before it (62.339
against 62.355 mV).

Real-number model
-----------------

``model/modulator_model.sv`` runs the charge balance of each cycle around ``ilotrim_digital`` under
Verilator, and ``benches/model.py`` (bench ``model``) feeds it from block simulations at the corner:

* EA, EB and BASE of the front end (bias, extracted core and the sampler's switches as load) in the
  twelve DEM states at the core bench's nine temperatures from 0 to 110 C, interpolated by four-point
  Lagrange,
* C_A(code)/C_V at every code, C_R/C_V, C_int/C_V and the rest of the summing node, each taken across
  its own plates at 1 MHz,
* the OTA's DC gain and offset with the bias block and its integrator load, OUT held near VMID by a DC
  servo,
* the comparator's threshold, bisected over strobes at fixed input differences,
* VREF from the corner's parameter, and the die temperature from the first-order heating model.

The bench writes them to ``model.params`` in its run folder, which the model reads and checks line by
line. It then runs the sequencer's trim at 27 C with rises of 35, 40 and 45 C, compares each code with
``scripts/trim_reference.py`` on the same six counts, and sweeps fine and fast conversions from 0 to
110 C at the codes it found. The readout is ``measure.temperature``. A step is the widest interval with
one COUNT, found by bisecting the COUNT changes in 1 C windows (2 C in fast mode) at both ends of the
range and around the flattest interval of a 1 C sweep (0.25 C in fast mode). The ``loop`` bench runs the
same model with its own block simulations for its 128 cycles and prints model_diff.

We first took the front-end table from a DC sweep of temperature, several times cheaper than an
operating point per point. At the fast corner every state but the first then settled up to 0.8 mV away
from its own operating point above 100 C, and one run that altered the DEM gates without a reset settled
with twice the delta-VBE. The operating points are symmetric between states, as the nominal circuit must
be, and the ratio that they give at 110 C (0.62716 at code 31) is the one that the ``loop`` bench's
sampled voltages gave at fast (0.62712), so each point is now its own operating point after a reset, as
in the ``core`` bench. A grid that included 16 C gave a false operating point at the slow corner (VBE
0.52 V), so the bench holds every point's delta-VBE to PTAT within 2 % and fails otherwise.

Two results of the first runs matter for the trim. The window of the trim rule, then 7760 to 9980 half
counts, sat on the nominal rises (fixed, next section): the model's X_T moves by about 110.9 ones per kelvin, so a 35 C rise
gave dT = 7759 at tt and 7756 at slow and failed, while 45 C gave 9979 and 9974 and passed. At fast the
35 C rise passed (7766) and the 45 C one failed (9988). A failed trim keeps code 32, and the trimmed error
counts that code. The comparator's threshold bench reads Q three strobes after a step of its inputs, from
2 kohm and 1 pF. At tt and slow Q rises above the threshold; at fast it fell above it (printed as
``comparator_sense = -1``), while the whole circuit at fast converts correctly, so the bench's drive
differs from the circuit's at fast in a way not yet found. The model uses the threshold alone.

The first run of ``make model-mismatch`` failed in 12 of its 20 samples: the comparator's threshold
bench searched only +-10 mV, and with mismatch the StrongARM's offset lay outside it, so both ends gave
the same decision and the bench stopped (as it must, rather than report an edge of the span). Fix: the
search spans +-50 mV with ten strobed trials, which keeps the resolution near 0.4 mV.

Trim window at the edge of the heater's spread
----------------------------------------------

The trim sequencer first accepted a rise of 7760 to 9980 half counts, the plan's 3880 to 4990 ones for 35
to 45 C at 111 ones per kelvin. The logic bench's trims of the model at the typical corner gave 221.7 half
counts per kelvin, so a rise of exactly 35 C counted 7759 and the trim failed, and 45 C counted 9977, three
half counts inside the other edge. The heater's rise is specified to spread by 5 C either way, so both
ends of that spread sat on the window's edges. Fix: the window is 34 to 46 C, 7540 to 10200 half counts,
in the logic and in ``scripts/trim_reference.py``. Rises of 20 and 60 C, a missing rise and a drifting
die still fail (``rtl`` bench, ``tests/test_trim_rtl.py``).

Planted sampler fault not caught
--------------------------------

The first clean-clone CI run with the model (commit e566773) met every row but failed its fault check:
with C_V mistyped, the model bench stopped at its recorded trims at an ambient of 25 and 29 C, which
raised an error on a failed trim, so ``trimmed_error`` gave no value and the fault counted as not
caught. A bench that crashes catches nothing. Fix: a failed side trim is printed (``ambient_25_fail``)
and read at code 32, as the sequencer leaves it. The patched copy then read a trimmed error of 13.0 C
at tt (``signoff sim signoff/ilotrim.toml model --corner tt`` in a copy with the patch applied).

Operating points that fell back to a 10 us transient
----------------------------------------------------

When ngspice's DC operating point fails after gmin and source stepping, it falls back to a transient
from zero of 10 us by default, and keeps the state at its end as the operating point. The bias block
starts up in 25 to 60 us, so that state is a bias still on its way up. In the first run of
``make model-mismatch`` the front-end table of sample 4 fell back at 40 C and read unit currents of
45 nA and a delta-VBE 2.7 % below PTAT, and two more samples stopped the same way. The bench rejected
them (its PTAT check allowed 2 %), and the mismatch statistic was taken over the other seventeen. A
supply-ramp transient of sample 4 settles to a delta-VBE within 0.003 mV of PTAT after 30 us, so the
circuit has one state there. The fast corner's table fell back at 10 C in every DEM state and passed the
2 % check with VBE about 1 mV off its neighbours, which bent the fast error curves between 0 and 30 C.

Fix: every deck whose operating point runs through the bias block sets the fallback to 200 us
(``optran 1 1 1 100n 200u 0``): the model's front-end and OTA decks, ``core``, ``supply``, ``dem``,
``dem_core``, ``noise``, ``bias`` and the whole-circuit testbench include. The start-up benches start from
``uic`` and take no operating point. A front-end point that fell back is kept only if its delta-VBE/T lies
within 0.05 % of the straight line through its state's other points (settled points lie within 0.015 %),
and the model's OTA deck fails on any fallback, because its DC servo cannot follow a transient. In
``core`` the same rule applies; ``dem``, ``supply`` and ``noise`` run at one temperature, have no such line
and fail on any fallback. The fast table now falls back in twelve points at 10 C, all within 0.003 % of
the line. That costs about 80 CPU-seconds at fast (``frontend_fallbacks`` in the model's log).
``make model-mismatch`` then ran all twenty samples, nine of them with fallbacks at 1 to 14 of their 108
points, all settled. Each fallback costs about 6 CPU-seconds, and a first run of it, with other
simulations on the same three cores, lost sample 12 (14 fallbacks) to the bench's 10-minute limit; the
recorded run had the cores to itself. Over the twenty the fine trimmed error is 0.59 C mean and 0.15 C
sigma (mean + 3 sigma 1.03 C, 1.02 C over the seventeen before).

The ``dem`` bench's cost is the operating point itself: in sample 1 at tt every one of its twelve points
fails the first Newton iteration, nine of them fail dynamic gmin stepping too, and true gmin stepping converges,
about 1460 Newton iterations a point (17528 for the twelve of sample 1). None of them falls back. A
transient op instead (26453 iterations with 1 us steps, 58333 with 100 ns steps), nodesets on the five
bias nets (15619) or a higher iteration limit (20612) either cost as much or moved EA and EB by up to
15 uV, so the bench keeps gmin stepping.

Comparator threshold at fast read from the time step
----------------------------------------------------

The model's comparator deck read +33.4 mV as the threshold at fast (ff, 1.98 V, 110 C), and Q fell
above the threshold where it rose at tt and slow. The whole circuit converted correctly there. The deck
ran with a 0.2 ns maximum step, and the trapezoidal rule over the latch's growing mode, with a step
longer than twice its time constant, flips the mode's sign. With a 20 ps step throughout the threshold
is +0.2 mV, and the fast corner's trimmed figures had been taken with +33.4 mV. Fix: the deck's steps are
held to 20 ps for 3 ns after each rising clock edge, by the corners of a dummy source, and to 0.2 ns
elsewhere. The threshold then reads +0.2 mV at fast, as with 20 ps throughout, and the deck took 27
CPU-seconds against 249 with 20 ps throughout (its 0.2 ns form took 130 thousand accepted points, the
windowed one 150 thousand). The fast corner's figures are rerun (``make model-plots``).

Failed trims that still signed off
----------------------------------

The model bench printed ``trim_fail_35`` to ``trim_fail_45`` and ``trim_fail_drifting``, but no row held
them, and ``code_mismatch`` compared codes only. A failed trim leaves code 32, whose worst fine error at
tt is 0.22 C, inside both trimmed-error rows. The first trim window failed the 35 and 45 C trims, and the
rows still passed. Fix: a failed trim at 35, 40 or 45 C, or a trim on a drifting die that passes, is an
error of the model bench, which then prints no trimmed figure and exits non-zero. ``code_mismatch``
compares code and TRIM_FAIL together with ``scripts/trim_reference.py``. The logic bench already counted
a failed trim at those rises, and a passing drifting one, as misses. The planted fault
``tests/faults/trim_window_narrowed.patch`` narrows the window to 36 to 44 C in the sequencer and its
reference alike: the two agree, and the logic bench reports ``rise_35`` and ``rise_45`` as failed trims
(``failures = 2``, ``python3 benches/rtl.py`` in a copy with the patch applied). In the same copy the
model bench at tt stops with "the 35 C trim failed, the 45 C trim failed" and ``code_mismatch = 0``
(``signoff sim signoff/ilotrim.toml model --corner tt``).

OTA swing sweep with the bias block in the bench
------------------------------------------------

The OTA bench first took its output swing from a DC sweep of the servo source with reltol 1e-9 and
vntol 1e-12, because the slope of OUT against the OTA input needs sub-microvolt resolution. Once the
bench ran from the bias block's own NBIAS, VCM and VMID, that sweep's operating point failed at every
corner: gmin and source stepping failed under those tolerances, and the transient fallback stopped on a
singular matrix at a PNP of the PTAT core. Fix: OUT is parked every 100 mV by the servo source at
default tolerances, and the gain at each point is the open-loop AC gain at 1 Hz, where the servo
inductor is open. The swing edges are where that gain falls 6 dB below its value at VMID
(``signoff sim signoff/ilotrim.toml ota --corner slow``: 0.45 to 1.20 V at 0 C, 0.59 to 1.08 V at 110 C).

Comparator strobed before the top plates opened
-----------------------------------------------

The comparator's clock was PH2EB, one gate before the NOR that opens the integrator's top-plate switches,
so the StrongARM's first kick reached OUT and the summing node while C_A, C_V or C_R was still on it, and
part of that charge left with the sampling capacitor. Two comments described the opposite order in the
phase generator's output pair and cross-coupled NORs in the steering pair, which is two inverters. Fix:
the strobe is a NAND of the three top-plate gates' complements (V_INT_P, A_INT_P, R_INT_P) with a
buffer, so it rises only after every plate in use has left the summing node: 0.22 ns after the last
gate falls and 35.7 ns before PH1 rises at tt (``drivers`` bench, ``strobe_after_plates_ns`` and
``strobe_to_ph1_ns``). With no plate in use, outside a conversion, the strobe stays high and the
comparator holds its decision. The comments were corrected.

Decisions set by the time steps
-------------------------------

With the truncation tolerance at 7 the solver crossed the StrongARM's regeneration in steps of 0.3 to
0.5 ns. Trapezoidal integration of a growing mode over a step longer than twice its time constant flips
its sign, so the bit near the threshold was the solver's. After the strobe moved to the top-plate gates
it was worse: in the first 60 us of the tt conversion 17 of 52 integrating decisions disagreed with the
integrator, by up to 68 mV (``doc/runs/decisions.rst``). Fix: ``benches/strobe_steps.inc``, included
by the whole-circuit testbench, puts breakpoints 100 ps apart for 0.8 ns after each rise of the strobe.
The same 60 us then agreed with a run at reltol 1e-4 and XSPICE's own tolerance, for 19 % more time
points where that run took 8.7 times as many.

Breakpoints that cost more than their spacing
---------------------------------------------

The first burst put breakpoints 20 ps apart through a chain of XSPICE delays. Events on digital nodes
alone set no analog time point, so the chain drives a dac_bridge into a resistor, whose transitions do.
After every breakpoint the solver restarts at a tenth of the step and doubles it, so each 20 ps gap took
about four points: about 140 points per strobe in a 10 us run at tt, against about 125 for a whole
cycle. Fix: 100 ps gaps, in which the steps still stay under about 45 ps, for about 34 points per strobe.
A 50 ps gap decided every bit of the 60 us piece the same way, at 18 % more points again.

Drivers bench measure shadowed by its own vector
------------------------------------------------

The first strobe measures in the ``drivers`` bench failed: the bench's node was named ``strobe``, and
the control block already held a vector of that name from an earlier measure, so ``v(strobe)`` read the
vector. Fix: the node is ``comparator_clock``.

Regeneration crossed before its breakpoints
-------------------------------------------

The burst that followed the strobe began only at the first time point past the strobe's rise, and that
point came after one step of 0.4 to 1.2 ns that crossed the clock's edge, the strobe and the whole
regeneration at once. The decision was therefore still made inside one long trapezoidal step. The 60 us
record at the start of the conversion happened to take steps near 0.5 ns there and agreed with the
reference, but a whole tt conversion saved strobe by strobe decided 0 with the integrator 25 to 135 mV
above the threshold 11 times, all in the chopped half, where steps of up to 1.15 ns crossed the strobe. COUNT
was still 1003, because the loop takes a wrong bit back on the next cycles. Fix: the burst is timed from
the CLK rise, whose ramp the solver always resolves, and runs for 2.5 ns, which covers the strobe (1.4 ns
after the ramp starts at fast, 1.9 ns at slow) and the latch until it settles (2.7 ns at slow). The
largest step within 0.5 ns of the strobe is now 53 ps at every corner, against 0.3 to 0.5 ns before, for
18 % more Newton iterations than the old burst at tt.

Noise estimate with the hold capacitor and a unity-gain OTA
-----------------------------------------------------------

The first noise estimate took the OTA's output noise in unity gain with a 1 pF load, integrated to 1 GHz,
and multiplied it by C_V + C_A + C_hold in units of C_V, with twice kT/C for the sampling. It read
0.056 C rms at fast against the 0.05 stretch limit. Two parts of it were wrong. The OTA in the integrator
works at a feedback factor near 0.27 in phase 2, so its noise bandwidth is narrower than in unity gain.
The hold capacitor and C_int never leave the summing node, so the charge that the node's noise puts on
them in one phase is taken back in the next, and over a conversion only the first and last samples
remain. Fix: the bench runs the OTA in its phase-2 loop with a second sampler's C_V and C_A on the
summing node and takes that node's noise, which then carries the OTA, VCM and the switches through the
loop's own bandwidth. Only C_V + C_A carry it into the integrator, and the sampling term is phase 1's
kT/C alone, because phase 2's switch noise is in the node's noise. The estimate is now 0.027, 0.025
and 0.030 C rms at tt, slow and fast on the sampler's and OTA's schematics, and 0.026, 0.024 and 0.029 C
rms with both drawn and extracted.

No headroom in the unit stacks at the slow corner
-------------------------------------------------

At ss, 1.62 V and 0 C with high passives PCASC sat at 0.05 V. It came from
a standard-Vt diode of w=1 l=20 fed one unit by the NBIAS sink, and that diode needs more than the supply
to carry a unit at this corner, so PCASC was clamped at VSS. An operating-point print of the front end
there showed the rest. The standard-Vt cascode (VSG 1.27 V) left its source only 0.30 V below VDD. The
DEM switches' gate drive is the emitter voltage plus their own drop, and with the body at VDD their
threshold was 1.08 V, so each one took 0.48 V as a saturated device (about 0.55 Mohm). The unit kept 35
mV above its saturation edge, the cascode was 3 mV below its own, and at ss and 110 C the unit was 60 mV
out of saturation. The ``bias`` bench had not shown it, because its drain-range check forces 0.77 V on a
unit with no switch below it.

Fix:

- The cascodes, in the core and in the bias block alike, are low-Vt (``pfet_01v8_lvt``, w=2 l=2).
- PCASC comes from a diode of the same low-Vt device made 16 times weaker (w=1.25 l=20), still fed one
  unit by the NBIAS sink. The unit's drain then sits at the difference of the two VSG, which grows with
  the overdrive as the unit's own vdsat does (from 0.27 V at 0 C to 0.42 V at 110 C at ss in the same
  operating-point prints).
- The switches are low-Vt (w=1 l=0.35), and each unit's pair sits in an n-well of its own, tapped to
  node S. With the body at VDD even the low-Vt switch kept about 1 V of reverse body bias, which left
  it barely in triode at ss and 110 C, where the emitter is near 0.46 V.
- The drawn core follows: a well and tap for each switch pair, a 5.8 um column pitch for the 1.27 um
  well spacing, the cascode row 2.61 um higher, and the VDD tie ring with no metal1 on the side that the
  S lines cross. The shorter switch's inner gate heads fell below the metal1 area rule (36 errors of
  met1.6 in Magic's DRC) and got pads of their own.
- The ``core`` bench prints, over every DEM state from 0 to 110 C, the least vds - vdsat of the units
  and the cascodes, and the least vdsat - vds of a conducting switch, which must stay in triode. It reads
  ngspice's ``show`` tables and finds each device by its gate in the core's own netlist, extracted when
  the core is drawn.

The ``core`` bench at the slow corner (``signoff sim signoff/ilotrim.toml core --corner slow``, extracted
core) now gives 0.156 V for the units, 0.254 V for the cascodes and 0.218 V for the switches, with a
switch drop of at most 56 mV. The hot slow crossing is in ``doc/runs/README.rst``. The emitter leakage
at the fast corner went from 0.052 to 0.032 nA (budget 0.6, ``make core-corners``). The start-up at the
slow corner slowed from 46.1 to 54.1 us (limit 100, ``signoff sim signoff/ilotrim.toml startup --corner
slow``).

The first ``dem`` run at the slow corner then lost sample 21 of 40 to an operating point that fell back
to a transient one. Its solution lay within about 30 mV of sample 20's, which converged directly, and in
both the OTA's tail, open loop in that deck, sat near 1.02 V against a start of 0.91 V. Started at 1.0 V
(``benches/frontend_start.inc``), all 40 samples converged directly at tt, slow and fast.

Bias op-amp short of headroom at the hot slow crossing
------------------------------------------------------

At ss, 110 C and 1.62 V with low passives the bias loop gain is 63.4 dB against 77.8 dB at tt
(``signoff sim sweeps/crossed.toml bias --corner slow_hot``), with the new cascode bias in place. An
operating-point print of that deck shows two causes. The NMOS input pair's tail is in triode (vds 0.099 V
against a vdsat of 0.187 V), because the inputs sit at the emitter voltages, near 0.52 V, and the pair
needs about 0.42 V of VGS. The output sink is near its edge too (vds 0.25 V against 0.187 V), because
PBIAS itself, the op-amp's output, falls to 0.25 V when the unit needs 1.37 V of VSG. A low-Vt input pair
raised the tail to 0.166 V but gave 61.2 dB of loop gain and moved the unit current by -0.19 %, so it
was not kept. The phase margin (71.8 degrees) and the start-up still hold. The row stays in
``signoff/pending`` until the op-amp is redesigned for this corner.

MIM units closer than Magic's rules allow
-----------------------------------------

The first draft of ``layout/sampler.tcl`` placed the 2.8 um MIM units 0.54 um apart and put each
bottom-plate contact (via2) in the top cell. Magic's full rules gave 266 errors, all capm.11: a MIM must
keep 1.34 um from unrelated metal3, and that counts the neighbour's bottom plate and, across the cell
boundary, the contact's own metal3. Fix: every unit is flattened into the top cell after it is placed,
and odd columns are mirrored, so that neighbours face each other bottom strip to bottom strip (0.54 um)
or top plate to top plate (1.2 um). Magic's DRC then found nothing.

Top-plate bars beside other capacitors' plates
----------------------------------------------

In the first drawn array every row had its own top-plate bar in the gap below or above it, 2.4 um from the
plates of the next row, and C_A's rows alternated with the bank's. The bank bench on the extracted sampler
(``signoff sim signoff/sampler.toml bank``) read alpha_32 at 14.4745 (+0.52 %) at tt, 14.4636 at slow and
14.4879 at fast, a step 5.4 % above its ideal, and code 32 a step of 1.67 above code 31 at fast. The
extraction showed 19 fF between TA and X beyond the bridge's own units, from TA bars facing the bank's
top plates and X bars facing C_A's, and 1.5 fF from bit 5 straight into TA. Through the bridge this made
the bridge 9 % larger. Fix: the rows pair up around one shared bar, a VSS shield on metal4 runs between
pairs and is held by the ring's dummies, and each bridge half sits at one end of its own top plate's
rows, so that its bottom plate reaches the other net's spine in a few micrometres.

Fixed part and shunt set from the extraction
--------------------------------------------

With the rows paired, alpha_32 read 14.3930, 14.3940 and 14.3917 at tt, slow and fast, and the step
0.972 of its ideal (same bench). Magic adds about 1.2 fF of plate-to-plate capacitance to every unit, which
keeps the ratios, but the bridge node carries about 3 units of wiring to ground, and the plate wiring adds
about 0.1 unit to the fixed part. Fix: 17 driven units behind the bridge instead of 18, and 16 shunt units
instead of 18. ``make bank-corners`` then gave:

======  ========  ==================  =========  ==============  ==============
corner  alpha_32  alpha_32_error_pct  step_mean  dnl_worst_step  inl_worst_step
======  ========  ==================  =========  ==============  ==============
tt      14.3982   -0.013              0.998      +0.19           +0.17
slow    14.3993   -0.005              1.002      +0.17           +0.13
fast    14.3967   -0.023              0.992      +0.22           +0.28
======  ========  ==================  =========  ==============  ==============

The step lies within 0.6 % of its tt value at both corners, and the bank is monotonic everywhere. On the
schematic, which has no wiring, the same counts give 14.407.

Model's sampler deck with floating plates
-----------------------------------------

With the drawn sampler in ``signoff/ilotrim.toml``, ``signoff sim signoff/ilotrim.toml loop --corner tt``
counted 62, 67 and 64 ones (convert, trim V, trim T) and the model 62, 70 and 65, so model_diff was 3
against the row's 2. Cause: the model's sampler deck (``scripts/model_blocks.py``) left every plate that it
did not measure floating. Drawn, a floating PR follows PV through 25 fF of wiring and reaches TV through
C_R and TR, so the deck read C_V as 114.49 fF where the bank bench reads 111.57 fF, and C_V/C_R 2.4 % high,
which is the model's three extra ones in trim V. Fix: the deck parks every bottom plate that it does not
measure on a quiet source and every other top plate on VCM, as the loop always does. It then reads C_V
111.572 fF, C_R/C_V 1.000 and alpha_32 14.3982, the bank bench's figures.

Whole conversion counted the first half twice
---------------------------------------------

The first run of the conversion sweep failed at all four points on the check of COUNT against the pins
(914 on the pins against 1368 from the sequencer at slow, 0 C). The bench added the ones of both
``half_end`` lines, as the halves do, but in a whole conversion the sequencer's count runs on through the
chopped half, so the second line already holds the total. Fix: COUNT is twice the second line's ones
plus both residue bits. The figures of that run were read again from its own logs
(``doc/runs/conversion-sweep.rst``).

OTA swing search read past its sweep
------------------------------------

At ff, 0 C and 1.98 V the ``ota`` bench printed its figures and then an index warning, which signoff
counts as a failed run. The swing search walked outward with ``while k lt 14 and swing_gain[k + 1] ...``,
and ngspice evaluates both sides of an ``and``, so it read one point past the sweep once the gain stayed
high to its end. Fix: each walk tests its index before it reads the next point.

Noise bench's C_V with the drawn sampler
----------------------------------------

The noise bench first took C_V as the plate source's current with the emitter switch closed less that
with it open. On the drawn sampler that read 164 fF at tt against the model's 111.6 fF, because the
plate source also charges the bottom plate's extracted wiring to ground, which moves no charge into the
integrator. Fix: C_V is the current that leaves through the integrator's output switch, which carries
the charge that reaches C_int, so it reads 117 fF (C_int's output plate wiring adds a few percent). The
sampling term rose from 0.62 to 0.74 mV a cycle at tt, and the estimate from 0.0256 to 0.0257 C rms.

Phase margin between the phases
-------------------------------

The ``ota`` bench opened the integrator's loop only in phase 2 of a conversion, with C_V and C_A(32) on
the summing node. Between the phases no sampling capacitor is on the node, and that is the state in which
the comparator decides. With the 1 pF hold capacitor the feedback factor there was near 0.5, and the loop
crossed over at 9.5 to 14.6 MHz, close to the OTA's second pole, with 45.5 and 52.6 degrees of margin at
slow, 0 and 110 C, 51.1 at tt and 45.2 at fast, against the 55 degrees of the stability rows. Phase 2 of
trim V, with only C_V and C_R on the node, had 50.9 to 57.7 degrees. Cause: the hold capacitor was sized
to stop phase 1 from ringing, and the margin of that state was never measured. The first run of
``make ota-states``, at the commit that added the two states to the bench, recorded these figures.

An output capacitor on the OTA was tried first, in the bench at slow and 0 C. With 0.5 pF the hold
margin stayed at 45.3 degrees and with 1 pF it reached 52.0 at a crossover of 3.6 MHz, because the load
forms a pole with the integrator's in-loop switch (15 to 44 kohm). Twice that switch's width gave 51.6
degrees. Fix: a second 1 pF square on the summing node, drawn above the first, lowers the feedback
factor to about 0.3 between the phases and 0.2 in phase 2. With the extracted OTA the loop then has 62.2
to 67.3 degrees between the phases, 64.4 to 69.3 in phase 2 of trim V and 75.2 to 78.4 in phase 2 of a
conversion over tt, slow and fast at 0 and 110 C, and at least 61.9 and 64.1 degrees at the five
crossings (``make ota-states``). The bench's 100 mV phase-2 step settles to 0.05 % in 221 to 290 ns,
against 196 to 271 ns before, and the VBE packet ends phase 2 0.013 mV from its final value at slow
against 0.011 mV (``make settling-slow``). The model's figures at the three corners did not move
(``make model-plots``). In ``make check`` on a clone of commit c3cf61c the ``loop`` bench's ones moved
by one at most, with the model one count away in every mode at every corner, the tt conversion read
COUNT 1003 with a residue of -0.11 half count, and the noise estimate fell to 0.025, 0.023 and 0.029 C
rms, because the loop's bandwidth in phase 2 is narrower. The conversion sweep with the drawn sampler
and OTA and the 2 pF hold capacitor is recorded in ``doc/runs/conversion-sweep.rst``.

The trim and the conversion see different capacitor ratios
------------------------------------------------------------
``ilotrim_ctrl`` used to drive every select of the capacitor that a mode leaves unused low, so its bottom
plate floated and its top plate stayed on VCM. In the drawn sampler PV couples 1.4 fF into TR and PR
1.2 fF into TV, and only the top plates in use reached INTN, so C_V read 111.73 fF in a conversion and
112.94 fF in trim V, and C_R 112.74 fF in trim V and 111.79 fF in trim T, at tt (``bank`` bench,
extracted sampler). The trim solved for an alpha 0.22, 0.19 and 0.27 % below a conversion's at tt,
slow and fast, and with those ratios the model trimmed two to three codes high, to a worst fine-mode
error of 1.59, 1.49 and 1.44 C, over the 1.5 C limit at tt. The bench and the model had parked the
plates that the loop left floating, so neither showed it.

Fix, in two parts. First the plate states: C_V's and C_R's top plates now switch in every mode, and the
one that a mode does not move rests on a quiet level (C_V on BASE in trim T, C_R on VREFN in a
conversion). C_A stays out of trim V, because EA and EB step with the DEM state. Every coupling then
reaches INTN alike in each mode, and the shift fell to 0.001 %. It left PV's 1.36 fF into TR on C_V in
every mode, a fixed part that does not follow the MIM corners: alpha read -1.23, -1.04 and -1.46 % off
14.4. Second the array: the middle row now holds C_R between the two halves of C_V, so the TR bar
passes only the right half, the bar sits lower, and a VSS strip on metal4 shields it there, which left
0.09 fF. Raising the TV bar by 0.13 um took C_V's own wiring down by about as much, so that alpha reads
+0.001, +0.007 and -0.007 % off 14.4 and the shift is 0.0012 to 0.0016 % (``make bank-corners``). The model now takes the couplings of every bottom plate into the other top
plates instead of one figure per capacitor, and trims to 30/31/33, 29/30/32 and 31/32/33, with a worst
trimmed error of 0.50, 0.75 and 0.64 C (``make model-plots``).
