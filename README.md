# ilotrim

ilotrim is an on-die temperature sensor macro for SKY130. Two pnp_05v5 transistors, biased at 1:5 from six
cascoded PTAT unit sources that are rotated by dynamic element matching, give VBE and delta-VBE. A
first-order incremental switched-capacitor delta-sigma modulator balances VBE against alpha times
delta-VBE, so the bitstream density is

    mu = alpha dVBE / (VBE + alpha dVBE)

and the temperature is `T = A mu' + C mu'^2 - B` with `mu' = mu 800 / (768 + code)`. Alpha is trimmed once,
in the analog domain, by a 6-bit bank on the delta-VBE sampling capacitor (steps of 0.125 %), and the
code comes from a heater-assisted bandgap trim that the logic runs on chip. Each conversion runs as two chopped halves
from a reset integrator: 1024 cycles with FINE low, 8192 with FINE high, at 1 MHz.

Every block is on transistors, the bipolar core with its source array, the sampler and the integrator
OTA are drawn and extracted, and one
conversion of the whole circuit reads the die temperature at the typical corner. Every row of the
models configuration simulates the extracted core, sampler and OTA. The trim sequencer and the digital top are built in
RTL and checked by directed trims, the digital top is placed and routed on sky130hd by the OpenROAD
flow, and the real-number model runs the trim and the conversion sweeps.

```
 PTAT bias --PBIAS/PCASC--> six unit sources --DEM--> PNP A, PNP B --EA/EB--+
 (dVBE/R on res_high_po,      (cascoded PMOS)        (six W3p40L3p40      |
  two-stage Miller op-amp,                            each)               v
  start-up leg)      VREF/VREFN (trim only) --> sampler: C_V, C_R, C_A = 81 units + bridged 6-bit bank
                                                        |
                                   folded-cascode OTA with C_int = 1 pF
                                                        |
                 StrongARM comparator + SR latch --> ilotrim_digital --> COUNT, DONE
                          ^                              | DEM state, mode, chop, packet selects
  CLK 1 MHz --> non-overlap phases --> switch drivers <--+
  heater (res_generic_po + nfet, VHEAT to HEATN) <-- HEAT_EN
```

## Results

The datasheet (`doc/datasheet.rst`) gives the macro's pins, timing, readout and the figures a user
needs, each with its run. The figures of the model are in the section below this table. Every figure names the run that made it
and says whether the drawn blocks were extracted (`extracted`: the core, and the sampler and the OTA
where the row names them) or schematics (`schematic`). `CI` is the clean-clone run of `bash .ci/run` described below, and
the mismatch column is the fixed-seed mismatch run at tt.

| figure | tt | slow | fast | mismatch run (tt) | limit | source, run |
|---|---|---|---|---|---|---|
| conversion error, one 1024-cycle conversion at 27 C (C) | 0.14 (COUNT 1003 at code 31, reads 27.14) | | | see below | 1.5 | extracted core, sampler and OTA, CI |
| front end's own prediction of that conversion | reads 27.23, residue -0.32 half count (COUNT less 2 N ratio +0.70) | | | see below | | extracted core, sampler and OTA, CI |
| alpha_chord / typical trim code | 14.387 / 31 | 14.371 / 30 | 14.403 / 32 | | code in 32 +- 8 | extracted, `make core-corners` |
| emitter switch leakage (nA) | 0.0012 | 0.00058 | 0.032 | | 0.6 at fast | extracted, `make core-corners` |
| headroom over 0 to 110 C, unit / cascode / switch (V) | 0.172 / 0.400 / 0.310 | 0.156 / 0.254 / 0.218 | 0.192 / 0.527 / 0.399 | | 0.1 at ss and 1.62 V | extracted, `make core-corners` |
| front-end shift over 1.62 to 1.98 V (C) | 0.0010 | 0.0009 | 0 | | 0.3 | extracted, CI |
| bitstream, 128 cycles, worst of three modes (counts) | 0.60 | 1.76 (trim T) | 0.59 | worst 6.4, sigma 2.6 | 3 | extracted core, sampler and OTA, CI; mismatch on the schematic core before the VCM change, `make mismatch-loop` |
| VBE packet settling, end of phase 2 (mV) | | -0.013 | | | 0.1 | extracted core, sampler and OTA, gear, `make settling-slow` |
| OTA DC gain with integrator load, OUT at VMID (dB) | 78.65 | 78.01 at 0 C, 77.53 at 110 C | 79.01 | | 72 at slow | extracted OTA, `signoff sim signoff/ilotrim.toml ota --corner C` |
| OTA phase margin with integrator load, OUT at VMID, phase 2 of a conversion (deg) | 78.0 | 76.2 at 0 C, 78.9 at 110 C | 75.8 | | 55 | extracted OTA, `make ota-states` |
| the same between the phases / in phase 2 of trim V (deg) | 65.9 / 67.9 | 62.8 / 65.1 at 0 C, 67.3 / 69.3 at 110 C | 62.2 / 64.4 | | 55 | extracted OTA, `make ota-states` |
| bias loop phase margin, NBIAS loaded by the OTA (deg) | 67.2 | 66.6 | 69.9 | | 45 | CI |
| start-up settling, NBIAS loaded by the OTA (us) | 20.4 | 59.9 | 11.0 | | 100 | CI |
| comparator decisions unlike the reference, first 60 us of the tt conversion | 0 of 52 | | | | 0 | extracted, `make decisions` (`doc/runs/decisions.rst`) |
| conversion decisions more than 1 mV off one threshold | 0 of 1024 (threshold 16.7 mV of OUT - VMID) | | | | | extracted core, sampler and OTA, CI |
| supply current, heater excluded (uA) | 52.6 (46.00 analog over 24 cycles, 6.6 logic of ilotrim_digital) | | | | 80 at tt | extracted and OpenSTA, CI |
| dVBE ratio error over one DEM rotation (%) | | | | sigma 0.0023 (40 samples) | sigma 0.05 | extracted, CI (both configurations) |
| C_A(32)/C_V against 14.4 (%) / worst DNL (steps) | +0.001 / -0.22 | +0.007 / -0.19 | -0.007 / -0.27 | | +-0.05 / +-0.5 | extracted sampler, `make bank-corners` |
| fine-mode noise, estimate from .noise of the integrator in its phase-2 loop (C rms) | 0.026 | 0.025 | 0.030 | | 0.05 (stretch) | extracted core, sampler and OTA, CI |
| heater on against off, 128 trim cycles (counts) | 0 (trim V), 1 (trim T) | | | | 1 | extracted, `make heater-review` |
| routed logic, setup / hold slack with 5 % derate (ns) | | 4.457 / 0.566 | 7.977 / 0.149 | | 0 | OpenSTA on the routed `ilotrim_digital`, CI |
| routed logic, violations left by the detailed router | 0 | | | | 0 | `make flow` |

The bitstream row holds without mismatch at every corner. With mismatch the 128 unchopped cycles carry the
OTA's and the comparator's offsets, which nothing cancels within one half, so `make mismatch-loop`
spreads by 4.0 counts (sigma) in convert, and its worst sample reads 6.4 counts against the 3-count
limit; a conversion chops that offset out. The settling figure that CI prints from the trapezoidal `loop` runs is not the one to
read, because that method alternates by about 4 mV from step to step on the emitter; the gear run
above is (`doc/notes.rst`). The noise estimate takes the summing node's noise from the OTA in its own
phase-2 loop, and its method is given in the datasheet. The
trimmed error, the quantization steps and the trim code come from the model (next section).

The comparator is strobed once the integrator's top plates have opened, from a NAND of their gates
(`cir/drivers.sp`), so its kick no longer reaches the summing node while C_A and C_V are on it. The
whole-circuit benches set a breakpoint every 100 ps for 2.5 ns from each clock rise
(`benches/strobe_steps.inc`), so that the strobe and the latch's regeneration are crossed in steps short
against its time constant (at most 53 ps at every corner). Without breakpoints CI's tolerance (xtrtol 7)
decided 17 of the first 52 bits of the tt conversion unlike a reference run at reltol 1e-4 and TRTOL 1,
and a first burst that followed the strobe still let one step of up to 1.15 ns cross it, which decided 11
bits of a whole conversion's chopped half wrongly. With the burst from the clock none of the 52 differs,
for 14 to 18 % more Newton iterations in `loop` than the first burst (`doc/runs/decisions.rst`), and the
conversion bench prints how many of its decisions lie more than 1 mV on the wrong side of one threshold
(`decisions_off_threshold`). `loop` counts 62, 67, 64 ones at tt, 57, 73, 57 at slow and 80, 49, 82 at
fast (convert, trim V, trim T), with the model one count away at each corner except in trim T at slow,
where it reads 59 and the circuit 1.76 counts under the front end's own prediction. C_V's top plate
now switches in trim T as well, and the injection of its switches stays in an unchopped count, which
the model does not carry. That is the likely cause; it was not traced. The time steps are not: `loop` at
slow with XSPICE's own truncation tolerance of 1 and with 0.5 (by hand, with `set xtrtol=7` taken out of
the init of `signoff/ilotrim.toml` and, for 0.5, `trtol=0.5` added to its options) counts 56, 73 and 57
ones at both, with 58.80 predicted in trim T.
The OTA is measured with OUT servoed to the bias block's own VMID (within 0.1 mV in every run),
with the bias block's VCM and NBIAS and with C_int behind the integrator's in-loop switch, and the bias
and start-up benches load NBIAS with the OTA itself.

### Model

`benches/model.py` (bench `model`, `make model` at tt) simulates the blocks at the corner, writes the
model's parameters to its run folder, runs the trim of `ilotrim_digital` at 27 C with rises of 35, 40
and 45 C, and sweeps fine and fast conversions from 0 to 110 C at the codes that the trims wrote
(`doc/notes.rst`, real-number model). The core, the sampler and the OTA are extracted layouts; the other
blocks are schematics.
Runs: `signoff sim signoff/ilotrim.toml model --corner tt` (and `slow`, `fast`), and `loop` at the same
three corners for model_diff.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| trimmed error, fine mode, worst of the three rises (C) | 0.50 | 0.75 | 0.64 | 1.5 (0.75 stretch) |
| trim codes for rises of 35 / 40 / 45 C | 30 / 31 / 33 | 29 / 30 / 32 | 31 / 32 / 33 | |
| dT of those trims (half counts, window 7540 to 10200) | 7718 / 8822 / 9927 | 7721 / 8825 / 9929 | 7717 / 8821 / 9925 | |
| trim on a die drifting with a 1 s constant | failed | failed | failed | must fail |
| comparator threshold (mV) | +0.20 | -0.20 | +0.20 | recorded |
| trims whose code or TRIM_FAIL differ from `scripts/trim_reference.py` | 0 | 0 | 0 | 0 |
| untrimmed error at the typical code 31 (C) | 0.12 | 0.45 | 0.64 | recorded |
| trimmed error, fast mode, 40 C trim (C) | 0.64 | 0.89 | 0.86 | recorded |
| error after a 40 C trim at an ambient of 25 / 29 C, fine mode (C) | 0.42 / 0.22 | 0.17 / 0.45 | 0.64 / 0.07 | recorded |
| fine step (C) | 0.056 | 0.055 | 0.068 | 0.15 |
| fast step (C) | 0.42 | 0.53 | 0.65 | 1.0 |
| span of COUNT/(2N) - mu over 0 to 110 C, fine mode (counts of N) | 0.69 | 0.82 | 0.96 | recorded |
| model against transistors, 128-cycle ones, worst of three modes | +1 | +2 (trim T) | +1 | +-2 |
| CPU of the bench (s) | 90 | 124 | 94 | 300 (plan) |

The steps are the model's with the threshold of the comparator bench; the step changes with the
threshold, and the threshold in the running loop differs from it (signoff/pending).

The figures are from `make model-plots` (`doc/runs/model-corners.txt`), except the model's agreement
with the transistors, which is the `loop` bench at each corner. At slow 5 points of the front-end table
fall back to a transient operating point (`frontend_fallbacks` in the record), and the bench keeps such a
point only if it lies within 0.05 % of PTAT through its DEM state's other points (`doc/notes.rst`). Every trim of the three rises passes at
every corner. A failed trim at one of them, or a passing trim on the drifting die, stops the bench
with no trimmed figure, because a failed trim leaves code 32, which can meet the trimmed-error rows by
itself at tt. The first trim window (7760 to 9980 half counts) failed the 35 C trim at tt and slow and
the 45 C trim at fast, because its edges sat on the nominal rises; it is now 34 to 46 C (`doc/notes.rst`).
The fast column was retaken after two repairs of the block decks (`doc/notes.rst`): the front-end
table's operating points at 10 C had fallen back to a 10 us transient inside the bias start-up, and
the comparator deck had read +33.4 mV as the threshold from a 0.2 ns time step. Its error curves no
longer bend between 0 and 30 C, and its fast step grew from 0.57 to 0.66 C, at the low end of the range.
The 35 and 45 C trims land one or two codes away from the 40 C one, which is the curvature of the
bandgap between the two trim points, and they set the worst trimmed error. At slow the worst trimmed
error (0.749 C) sits just inside the 0.75 C stretch row, which gates nothing. The model takes each
capacitor at every code with its own top plate alone on the summing node, and the couplings of every
bottom plate into the other two top plates; the largest is PR into TV, 1.0 % of C_V, which moves no
charge in a conversion. The span of COUNT/(2N) - mu
(`count_bias.txt` in the run folder) is the bias that the readout removes with
mu = (COUNT - 2)/(2N - 2), and the error rows use that readout. The CPU was taken one corner at a time
on a machine shared with the `loop` bench at three corners.

![Model error after the trim](doc/model_error.png)

The planted fault `tests/faults/sampler_cv_width.patch` types one unit of C_V as 8.2 um for 2.8 um.
Since the sampler is drawn, the models configuration simulates its extraction, which the patched
schematic never reaches, and that configuration has no LVS check, so the fault stands in
`signoff/pending` for `signoff/ilotrim.toml`. In `signoff/sampler.toml` LVS catches it. The planted fault `tests/faults/trim_window_narrowed.patch`
narrows the rise window to 36 to 44 C in the logic and in its Python reference alike, and the logic bench
catches it, because its 35 and 45 C trims of the model fail.

### Mismatch of the whole conversion

`make mismatch-conversion` runs the tt conversion over six fixed-seed mismatch samples on the extracted
core. Each sample's residue is the readout's mu less the ratio that its own sampled VBE and dVBE
predict, in half counts of 2 N (`residue_half_counts`); an ideal loop leaves about +-1 there from its
quantization (`scripts/ideal_loop.py`). The bench also prints COUNT less 2 N times that ratio
(`count_residue_half_counts`), which in an ideal loop lies between 0 and about 2.

| run | COUNT | reading (C) | front end's prediction (C) | residue (half counts) | COUNT less 2 N ratio |
|---|---|---|---|---|---|
| no mismatch | 1003 | 27.14 | 27.10 | +0.12 | +1.14 |
| sample 1 | 1003 | 27.14 | 27.13 | +0.04 | +1.06 |
| sample 2 | 1003 | 27.14 | 26.99 | +0.48 | +1.51 |
| sample 3 | 1003 | 27.14 | 26.88 | +0.84 | +1.86 |
| sample 4 | 1003 | 27.14 | 27.32 | -0.62 | +0.40 |
| sample 5 | 1004 | 27.44 | 27.18 | +0.87 | +1.89 |
| sample 6 | 1003 | 27.14 | 27.07 | +0.24 | +1.26 |

Every residue lies within one half count. Before the fixes of `doc/runs/residue-trace.rst` the same six
samples left +1.9 to +3.8 half counts of COUNT less 2 N ratio and read 27.74 to 28.35 C. Two causes were
found: the ideal loop's own bias of about one half count, which the readout now removes
(mu = (COUNT - 2) / (2 N - 2)), and VCM left unsettled at the end of phase 1 by the kick of the returning
bottom plates, a different amount after each packet, which a four-unit VCM follower with a held gate
removes (`cir/bias.sp`, `doc/notes.rst`).

### Crossed corners

`sweeps/crossed.toml` runs the block benches at five crossings of the specification's ranges (ss at
110 C and 1.62 V, ff at 110 C and 1.62 V, ff at 0 C and 1.98 V, tt with high and with low passives)
and the start-up after a 1 ms supply ramp at the slow corner. It also holds the core's headroom rows
at the slow corner and the hot slow crossing: vds - vdsat of every unit and cascode, and vdsat - vds of
every conducting DEM switch, at least 0.1 V from 0 to 110 C (least 0.153 V), and the OTA loop in its
three states at every crossing. The last run, after the
headroom change, met every row that gave a value. Two gave none at one crossing each, the `ota` bench at
ff, 0 C and 1.98 V and the `supply` bench at the hot slow crossing, and both failed the same way on the
commit before that change. The `ota` bench's swing search read one point past its sweep there, which
is mended, and the `supply` bench's operating point at the hot slow crossing stands in
`signoff/pending`. The figures at each crossing are tabled in `doc/runs/README.rst`. That run came before
the rows of the OTA loop between the phases and in trim V, which `make ota-states` met at every crossing
with the 2 pF hold capacitor, at worst 61.9 and 64.1 degrees at the hot slow crossing. `make crossed` costs
about 61 CPU-minutes, so it lives with the recorded sweeps instead of in `signoff/`, and CI does not run
it; `make crossed` does.

### Conversion sweep

`make conversion-sweep` (`sweeps/conversion.toml`) runs one whole 1024-cycle conversion at each of four
points that no other bench converts at, and the model at the same corner, temperature and code beside
it. It runs at XSPICE's own truncation tolerance (TRTOL 1), and the same target runs the four points
again at 0.5 beside it. Its record (`doc/runs/conversion-sweep.rst`, on the circuit of commit b73d2b5)
simulates the core, the sampler with its 2 pF hold capacitor and the OTA drawn and extracted. Residues
and differences are in half counts.

| point | COUNT at TRTOL 1 (0.5) | reading (C) | front end predicts (C) | residue | model COUNT | model less circuit |
|---|---|---|---|---|---|---|
| slow, 0 C | 913 (913) | -0.08 | 0.34 | -1.37 | 913 | 0 |
| fast, 0 C | 915 (915) | 0.53 | 0.32 | +0.69 | 914 | -1 |
| fast, 110 C | 1286 (1286) | 110.85 | 110.64 | +0.75 | 1286 | 0 |
| tt, 60 C | 1114 (1114) | 60.31 | 60.16 | +0.49 | 1113 | -1 |

COUNT does not move when the tolerance is halved. The model lies within one half count of the circuit at
every point. The residue row fails at slow, 0 C alone (-1.37 at TRTOL 1, -1.36 at 0.5, against +-1),
where the model reads the circuit's own COUNT; it stands in `signoff/pending`, its cause not traced. At
CI's TRTOL 7 the same slow, 0 C conversion reads COUNT 919 (residue +4.51, model 6 half counts off):
there that tolerance is too coarse for a whole conversion. No decision lies more than 1 mV on the wrong side of its
run's threshold (4.7 to 42.9 mV of OUT - VMID). Each point costs 85 to 95 CPU-minutes at TRTOL 1 and
112 to 117 at 0.5, taken with eight to eleven runs sharing eight cores.

## The drawn core

![Drawn bipolar core](doc/core_layout.png)

`layout/core.tcl` draws the core with Magic's device generators and plain wires: the twelve PNPs in a
4 x 3 common-centroid array (rows ABBA, BAAB, ABBA) inside a ring of 18 dummy PNPs and a substrate ring,
and above them eight columns (a dummy, six unit sources, a dummy), each a source over its low-Vt
cascode inside an n-well tie ring. Below that ring each unit's two low-Vt DEM switches sit in an n-well
of their own, tapped to the unit's node S, so that the emitter voltage, which is all their gate drive,
is not spent on body effect. The cell is 47.4 x 60.8 um. `signoff/core.toml` holds it to zero DRC
errors in KLayout's deck and Magic's rules, an LVS match, a C-only extraction and the dVBE ratio row on
the extracted core alone. `signoff run signoff/core.toml` passed both DRC decks, matched 36 devices
and 19 ports, extracted 248.7 fF of wiring, and gave a dVBE ratio error of sigma 0.0023 % over 40
samples. The planted layout fault
(`tests/faults/core_ea_track_short.patch`) stops the EA emitter tracks one pitch short, which leaves
two A transistors unwired, and LVS catches it. The picture is generated by `scripts/layout_png.py` (`make layout-png`) with KLayout's
Python module.

## The drawn sampler

![Drawn sampler](doc/sampler_layout.png)

Every capacitor whose ratio sets alpha is made of one 2.8 um MIM unit (17.4 fF at tt), so the kit's edge
term scales them all alike. C_V and C_R are 6 units each. C_A is 81 units straight onto its top plate
and, behind a 12-unit bridge, 17 driven units and the 63 units of the binary bank, with 16 shunt units
on the bridge node, which passes about 0.108 of a unit per code. `layout/sampler.tcl` places the units
in a common-centroid array of 14 columns by 17 rows inside a ring of dummy units, with C_V, C_R, C_A's
fixed part, the bridge, the bank and the shunt point-symmetric about the centre. Rows are paired about
a shared top-plate bar on metal4 with a VSS shield between pairs, and the 44 switches sit in one row
below the array. The middle row holds C_R between the two halves of C_V, with the TV bar above it and
the TR bar below. The TR bar passes only C_V's right half, where a VSS strip on metal4 shields it, and
the TV bar sits 0.13 um higher than the other bars, so that C_V's wiring, what is left of its coupling
to TR included, is the same fraction of C_V as C_A's wiring is of C_A and alpha holds over the MIM
corners. The plate nets (PV, TV, PA, TA, PR, TR, the bridge node X and the bank's K0 to K5) and
every port are labelled in the top cell. Right of the array sit C_int and the 2 pF hold capacitor on the
summing node, each built from 1 pF squares.

`signoff run signoff/sampler.toml` ended SIGNOFF PASS: no DRC violation, an LVS match, and
`alpha_nominal` and `alpha_trim_to_conversion` met on the extracted sampler at every corner. The `bank`
bench measures each capacitor as the charge moved with its bottom-plate switch closed less that with its
plate held, because static coupling into a top plate would read as capacitance in a plain AC ratio.
Every plate is set as `ilotrim_ctrl` drives it: in a conversion all three top plates on the summing node
and C_R's bottom plate on VREFN, in trim V C_A's top plate on VCM and its bottom plate open, in trim T C_V's
bottom plate on BASE. The alpha that trim V and trim T measure then lies within 0.002 % of a conversion's
at every corner.

| corner | alpha_32 | against 14.4 | mean step against 1/800 | worst DNL (steps) | worst INL (steps) |
|---|---|---|---|---|---|
| tt | 14.4001 | +0.001 % | 1.000 | -0.22 | +0.26 |
| slow | 14.4010 | +0.007 % | 1.004 | -0.19 | +0.23 |
| fast | 14.3991 | -0.007 % | 0.995 | -0.27 | +0.37 |

The figures come from `make bank-corners` (`doc/runs/bank-corners.txt`). The bank is monotonic at every
corner, and its step stays within 0.6 % of its tt value. The VBE packet ends phase 2 0.013 mV from its
final value at the slow corner (`make settling-slow`, gear). The planted layout fault
(`tests/faults/sampler_bridge_unwired.patch`) stops the bottom-plate fingers of the six bridge units on
the TA side short of the bridge node, and LVS catches it.

## The drawn OTA

![Drawn integrator OTA](doc/ota_layout.png)

`layout/ota.tcl` draws the folded-cascode OTA in rows with Magic's device generators. Gates are joined
by metal1 strips, each net runs on a metal2 track over its row, and metal3 trunks join the rows. From
the bottom up:

- the 22 folding sinks and the two NBIAS bias legs, as two rows of twelve 4 um fingers with their gates
  facing; shared strips carry two fingers of one side and the end strips the bias legs and each side's
  eleventh sink,
- the n cascodes and the ncasc diode,
- the input pair in its own n-well, tied to the tail: one diffusion of 18 fingers of 12.5 um, the
  sixteen active ones in drain pairs A B B A B A A B, which puts both centroids on the middle strip,
  and a dummy finger at each end tied to the tail,
- in the VDD well, the tail row (sixteen units between the PBIAS and ncasc bias legs), the p cascodes
  with the pcasc diode, and the mirror as fingers A B B A.

Each row ends in a dummy tied to its rail. The NMOS rows sit in a substrate ring on VSS, and each well
has its own tap ring. The cell is 66.3 x 52.5 um. `signoff run signoff/ota.toml` ended SIGNOFF PASS:
no violation in KLayout's deck or Magic's full rules, 52 devices and 6 ports matched, 372.9 fF of wiring
extracted (capacitance only), and all four rows met on the extracted OTA alone.

| figure at slow | 0 C | 110 C | limit |
|---|---|---|---|
| DC gain (dB) | 78.01 | 77.53 | 72 |
| phase margin, phase 2 of a conversion (deg) | 76.17 | 78.92 | 55 |
| phase margin, phase 2 of trim V (deg) | 65.15 | 69.28 | 55 |
| phase margin between the phases (deg) | 62.85 | 67.35 | 55 |

The OTA bench opens the integrator's loop in the three states of the summing node: phase 2 of a
conversion or of trim T (C_V and C_R with C_A(32), 1.83 pF), phase 2 of trim V (C_V and C_R, 0.22 pF),
and between the phases, when no sampling capacitor is on the node and the comparator decides. Every state
keeps the 2 pF hold capacitor and C_int on the node, and `signoff/ilotrim.toml` and `signoff/ota.toml` hold each
state to 55 degrees. Over tt, slow and fast at 0 and 110 C the margins are 75.8 to 78.9, 64.4 to 69.3
and 62.2 to 67.3 degrees, and at the five crossings 75.6, 64.1 and 61.9 degrees at worst, all at slow_hot
(`make ota-states`, `doc/runs/ota-states.txt`).

The planted layout fault (`tests/faults/ota_pair_gate_swapped.patch`) takes the gate of one fold1
finger to INN, and LVS catches it. The estimated wire loads are gone from `cir/ota.sp`, and
`signoff/ilotrim.toml` simulates the extracted OTA wherever a bench uses it. The picture is generated
by `make layout-png`.

## Run time

CI starts `signoff run signoff/ilotrim.toml`, which holds the tt conversion, and runs the unit tests, the
readout check and the other configurations in `signoff/` beside it, with the cores shared by `nproc`
(`doc/runs/run-time.rst`). The conversion runs its two chopped halves side by side, the second one from
the sequencer state that `benches/second_half.txt` gives, and runs that half again if the first one ends
elsewhere. The loop bench runs its three modes one after another, because signoff already runs its
corners side by side. The operating points of the block benches start from nodesets, and the DEM state is
set by altering the gate sources instead of reloading the circuit, which took the bias, dem, supply and
noise benches from 1835 to 206 CPU-seconds with the same figures.

The last clean-clone run of `bash .ci/run` is that of commit 4d15a41, with an empty HOME on an otherwise
quiet machine of 8 cores. It exited 0 in 17.7 minutes and used 86.0 CPU-minutes (5102.5 s user, 54.8 s
system). The tt conversion took 13.7 minutes, its two halves 806 and 818 CPU-seconds side by side (the
second half started from the right state), so its own CPU is 27.1 minutes and the CPU total is 3.18
times that. The conversion meets its 30 minutes and the ratio misses 3. On 2 cores of this machine the
CPU total alone needs about 43 minutes. The quiet runs of
998daef and bd45e72 before it took 16.1 and 17.9 minutes and 79.7 and 87.9 CPU-minutes (ratios 3.29 and
3.28), each with the same figures.
The earlier records took about three times the CPU for nearly the same benches: the run of 7177db3
took 48.3 minutes and 243.1 CPU-minutes, and that of b47b2a4 49.2 minutes and 245.8
CPU-minutes with a conversion of 40.9 minutes and 80.9 CPU-minutes (ratio 3.04). The row `run_time` in
`signoff/pending` holds these figures and what was tried.

- `signoff/ilotrim.toml`: SIGNOFF OPEN. All 24 rows passed, and 3 of 4 planted faults were caught; the
  sampler fault is listed in `signoff/pending`, because the models configuration simulates the drawn
  sampler and has no LVS check. The same fault planted in `signoff/sampler.toml` is caught there by LVS.
- `signoff/core.toml`, `signoff/sampler.toml` and `signoff/ota.toml`: SIGNOFF PASS.
- The conversion read COUNT 1003 (27.14 C) with no decision more than 1 mV off one threshold.

The commits after 4d15a41 change documents, records and the text of `signoff/pending` only.

## Logic

`ilotrim_digital` holds the conversion control (`ilotrim_ctrl`) and the trim sequencer (`trim_seq`)
behind the macro's logic pins. In the transistor benches it runs in Icarus through ngspice's d_cosim
(`benches/cosim/ilotrim_digital_cosim.sv`, built by `make rtl`).

| pin | dir | function |
|---|---|---|
| CLK | in | 1 MHz, rises with PH1 |
| RST_N | in | asynchronous: stops a conversion or a trim, HEAT_EN low, code 32 |
| START | in | one conversion; with TEST_MODE 1 or 2 one 65536-cycle trim V or trim T conversion |
| FINE | in | 0 for 1024 cycles, 1 for 8192 |
| TEST_MODE[1:0] | in | 0 in the macro; the `loop` and `heater` benches use 1 and 2 |
| TRIM_START | in | heater-assisted trim |
| TRIM_LOAD, TRIM_IN[5:0] | in | loads a stored code |
| COUNT[17:0], DONE | out | half counts of the last conversion, trim conversions included |
| TRIM_CODE[5:0] | out | code in use |
| HEAT_EN | out | heater switch |
| BUSY | out | a conversion or a trim runs |
| TRIM_DONE, TRIM_FAIL | out | end of the trim and its validity |
| BS | out | bitstream, for test |

START, TRIM_START and TRIM_LOAD are taken only while BUSY is low, and START wins over TRIM_START in the
same cycle.

A trim sets the code to 32 and runs six 65536-cycle conversions: V1a, T1 and V1b at ambient, then V2a,
T2 and V2b after HEAT_EN has been high for 2^19 cycles. HEAT_EN falls after V2b, and the trim takes
about 0.92 million cycles. With dV2 = V1a + V1b - V2a - V2b and dT = T2 - T1, in half counts, a 28-bit
restoring divider forms

    code = floor((800 dV2 + dT) / (2 dT)) - 768

so a tie rounds up. The code is written, and TRIM_DONE rises, only if all of these hold:

- dT lies within 7540 to 10200 half counts (34 to 46 C of rise at 221.7 half counts per kelvin),
- dV2 is positive,
- the two V counts of each point differ by at most 20 half counts,
- the code lies within 0 to 63.

Otherwise the code stays at 32 and TRIM_FAIL rises with TRIM_DONE. `scripts/trim_reference.py` solves the
same rule in Python (`python3 scripts/trim_reference.py V1a T1 V1b V2a T2 V2b`), with floor division
because Python's round() takes a tie to the even side.

`tests/test_trim_rtl.py` runs whole trims of `ilotrim_digital` under Verilator with a scripted
comparator that gives each conversion an exact COUNT, and compares code and TRIM_FAIL with the Python
reference: a known answer, the tie, both edges of the rise window, of the V pair limit and of the code
range, no rise, a negative rise, 20 and 60 C rises, and swapped V and T counts. The same bench checks
the mode and heater state of each conversion, ignores requests during a trim, and pulls RST_N with the
heater on. `tests/rtl/ctrl_tb.sv` runs its conversions through the digital top as well as through
`ilotrim_ctrl` alone, `tests/rtl/passthrough_tb.sv` compares every output of the two cycle by cycle
over a million cycles of random requests, and the `reset` bench fails on any unknown output of
`ilotrim_digital` in Icarus.

The logic bench (`rtl`, row logic_bench) runs `ilotrim_digital` under Verilator around the real-number
model, with the typical corner's block parameters committed as `tests/cases/model_tt.params`, and the
scripted trims above. Around the model it trims at rises of 35, 40 and 45 C, with no rise, with a
negative rise, at 20 and 60 C and on a die drifting with a 1 s constant, gives START and TRIM_LOAD during
a trim, pulls RST_N in the heated wait, runs conversions back to back with FINE changed between them,
and starts a conversion on the cycle after TRIM_DONE. Every trim code is compared with
`scripts/trim_reference.py` on the counts that the trim produced, and each miss is printed and counted in
`failures`. The planted fault `tests/faults/trim_rounding_dropped.patch` drops the divider's rounding
term, and the bench then counts five misses (the 45 C trim of the model, the tie, the upper window edge
and both code-63 cases).

### Layout of the logic

`flow/run.py` takes `ilotrim_digital` through the stock OpenROAD flow scripts (`$FLOW_HOME`) on sky130hd
with `flow/config.mk` and `flow/constraint.sdc`, then times the routed design in one OpenROAD session
for each corner with only that corner's Liberty loaded, the SDC read again and the parasitics that the
flow extracted (OpenRCX, nominal RC). Its work, logs and reports go to the run folder (`$SIGNOFF_DIR`,
or `build/flow` when it is run by hand), and it prints the worst slacks and the detailed router's
violations for the `flow` bench (`make flow`).

- The flow repairs the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners together, with a hold
  margin of 0.1 ns. Every timing run carries a 5 % late and early derate.
- The clock tree is built without the flow's repair; a script after it reads the SDC again, so that the
  port delays count from the registers' mean clock arrival, and then repairs timing.
- Inputs other than the comparator arrive within 200 ns of the edge, and outputs have 500 ns, because
  the selects must settle within their own phase.
- The comparator's Q is assumed settled 10 ns before the edge and held after it. The comparator is strobed
  once the integrator's top plates open after CLK rises, about 36 ns before PH1, which clocks the logic.
- RST_N is asynchronous. Its release has 500 ns from the pin and no hold check.
- The detailed router reuses the access points found before global routing.

The CI run of commit 3c1e7cc gave 2385 cells on a die of 193.9 um square at 50 % core utilisation, with
the slacks in the table above and no routing violation, in 3.9 minutes of wall time and 4.0 CPU-minutes
on two threads, against the plan's 10. The CI run of commit fc45ffb took 7.3
CPU-minutes for 2348 cells.
The detailed router uses about half of that, and global routing with its pin access a fifth.

## Using it

On a fresh machine with the tools below:

    make demo     # the model at tt: block simulations, one trim and a fine conversion at 27 C (about 3 minutes)
    make check    # everything CI runs: RTL, layout, unit tests, readout check and `signoff run` on each configuration in signoff/

`make check` is the test command; `.ci/run` installs what it needs, calls it, and prints its own wall
and CPU time.

The project needs `signoff`, the sign-off tool of this design environment, with ngspice 45 (with
d_cosim and the Icarus bridge), Icarus Verilog, Yosys with `read_slang`, OpenSTA, Magic, Netgen,
KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything failing stands in `signoff/pending` with its reason.
`make check` runs `signoff run` on every configuration in `signoff/`: `signoff/ilotrim.toml` (kind
models, every row of the macro) first, since it holds the conversion, and the others beside it, among
them `signoff/core.toml` (kind analog, the drawn core). It prints each verdict again at the end, and
fails if any configuration fails. The crossed corners (`sweeps/crossed.toml`) are run by `make crossed`
only, because of their cost; `signoff run` reads their pending rows from `signoff/pending` as well.

`make demo-transistors` runs one 1024-cycle conversion of the whole circuit on transistors at tt, its two
halves side by side on two cores (about 40 minutes each on a loaded machine), and prints its count and
temperature.

Longer runs outside CI, each recorded in `doc/runs/` (its README says which circuit made each):

    make model-plots          # the model bench at tt, slow and fast, and the error plot of the datasheet
    make model-mismatch       # the model bench over twenty fixed-seed mismatch samples at tt

    make readout              # refit the readout constants from the core bench at tt (results are committed)
    make mismatch-loop        # loop bench over three mismatch samples at tt
    make mismatch-conversion  # the tt conversion over six mismatch samples, each with its residue
    make settling-slow        # loop bench at slow with gear integration, for the VBE packet's settling
    make decisions            # comparator decisions of 60 us of the tt conversion against a reference
    make crossed              # block benches at the crossed corners
    make bank-corners         # C_A(code)/C_V at every code at the three corners
    make core-corners         # alpha_chord and emitter leakage at the three corners
    make heater-review        # X_V and X_T with the heater off and on

The comparator, phases, drivers, heater and bank have block benches without locked rows (`comparator`,
`phases`, `drivers`, `heater_current`, `bank`); run them with
`signoff sim signoff/ilotrim.toml BENCH --corner tt`. At tt the first four gave a 1 mV decision in
1.1 ns, non-overlap gaps of 20 ns, no wrong driver level and a heater current of 94.5 mA, on the
circuit before the core was drawn.

## Layout of the repository

| folder | contents |
|---|---|
| `cir/` | one SPICE subcircuit per block; `ilotrim.sp` wires them into `ilotrim_analog` |
| `rtl/` | `ilotrim_digital.sv`, the digital top, over `ilotrim_ctrl.sv` (conversion control) and `trim_seq.sv` (trim sequencer) |
| `benches/` | ngspice decks and command benches, one per sign-off row, and the d_cosim wrapper |
| `scripts/` | measurement code, the readout fit and the layout picture; `readout_constants.py` is generated |
| `layout/` | `core.tcl`, `sampler.tcl` and `ota.tcl`, the Magic scripts that draw the bipolar core, the sampler and the integrator OTA |
| `model/` | the real-number model of the front end, sampler, integrator and comparator, and its testbench |
| `flow/` | the OpenROAD flow of `ilotrim_digital`: configuration, SDC, corner timing and report parsing |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of recorded runs outside CI: the crossed corners and the conversion sweep |
| `tests/` | pytest tests, logic benches in `tests/rtl/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes and recorded runs |

## Pins of the analog level

`ilotrim_analog` is the transistor part; `ilotrim_digital` is joined to it in the benches through d_cosim.

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VHEAT, HEATN | supply | heater drive and its own return, kept apart from VSS |
| HEAT_EN | in | heater switch |
| VREF, VREFN | in | 1.2 V bench reference and its sense return, sampled in the trim modes only |
| CLK | in | 1 MHz |
| V1_*, V2_*, A1_*, A2_*, R1_*, R2_* | in | input-plate selects of C_V, C_A and C_R for phase 1 and phase 2 |
| USE_V, USE_A, USE_R | in | top plates switched in this mode |
| RESET | in | integrator reset |
| DEM_A0 to DEM_A5 | in | unit source i to PNP A when high |
| TRIM0 to TRIM5 | in | trim code of C_A |
| PH1 | out | logic clock, rises after the comparator has decided |
| COMPARATOR | out | comparator decision |

COUNT is 18 bits: the ones of both halves in half counts plus each half's final residue decision. The
readout takes mu = (COUNT - 2) / (2 N - 2), which removes the bias that COUNT carries in an ideal loop,
2 (1 - mu) half counts on average, because each half starts from the threshold with a dVBE packet
(`doc/runs/residue-trace.rst`, `scripts/ideal_loop.py`).
