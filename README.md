# ilotrim

ilotrim is an on-die temperature sensor macro for SKY130. Two pnp_05v5 transistors, biased at 1:5 from six
cascoded PTAT unit sources that are rotated by dynamic element matching, give VBE and delta-VBE. A
first-order incremental switched-capacitor delta-sigma modulator balances VBE against alpha times
delta-VBE, so the bitstream density is

    mu = alpha dVBE / (VBE + alpha dVBE)

and the temperature is `T = A mu' + C mu'^2 - B` with `mu' = mu 800 / (768 + code)`. Alpha is trimmed once,
in the analog domain, by a 6-bit bank on the delta-VBE sampling capacitor (steps of 0.125 %), and the
code is meant to come from a heater-assisted bandgap trim. Each conversion runs as two chopped halves
from a reset integrator: 1024 cycles with FINE low, 8192 with FINE high, at 1 MHz.

Every block is on transistors, the bipolar core and its source array are drawn and extracted, and one
conversion of the whole circuit reads the die temperature at the typical corner. Every row of the
models configuration simulates the extracted core. The model, the trim sequencer and the digital flow
are not built yet; they are listed in `signoff/pending`.

```
 PTAT bias --PBIAS/PCASC--> six unit sources --DEM--> PNP A, PNP B --EA/EB--+
 (dVBE/R on res_high_po,      (cascoded PMOS)        (six W3p40L3p40      |
  two-stage Miller op-amp,                            each)               v
  start-up leg)      VREF/VREFN (trim only) --> sampler: C_V, C_R, C_A = 13.824 C_u + 6-bit bank
                                                        |
                                   folded-cascode OTA with C_int = 1 pF
                                                        |
                 StrongARM comparator + SR latch --> control logic --> COUNT, DONE
                          ^                              | DEM state, mode, chop, packet selects
  CLK 1 MHz --> non-overlap phases --> switch drivers <--+
  heater (res_generic_po + nfet, VHEAT to HEATN) <-- HEAT_EN
```

## Results

Figures from the schematic (no layout is drawn yet); no figure here comes from the model, which does
not exist yet. The run that made each one is named beside it.

| figure | tt | slow | fast | limit | source, run |
|---|---|---|---|---|---|
| conversion error, one 1024-cycle conversion at 27 C (C) | 0.44 (COUNT 1003 at code 31, reads 27.44) | | | 1.5 | schematic, `signoff run` (`make check`) |
| alpha_chord / typical trim code | 14.387 / 31 | 14.374 / 31 | 14.403 / 32 | code in 32 +- 8 | schematic, `make core-corners` |
| emitter switch leakage (nA) | 0.0045 | 0.0028 | 0.052 | 0.6 at fast | schematic, `make core-corners` |
| front-end shift over 1.62 to 1.98 V (C) | 0.0075 | 0.0083 | 0.025 | 0.3 | schematic, `signoff run` |
| bitstream, 128 cycles, worst of three modes (counts) | 0.59 | 0.95 | 0.53 | 3 | schematic, `signoff run` |
| OTA DC gain with integrator load (dB) | 79.1 | 78.7 at 0 C, 78.7 at 110 C | 79.4 | 72 at slow | schematic, `signoff run` |
| OTA phase margin with integrator load (deg) | 74.5 | 76.9 at 0 C, 75.9 at 110 C | 71.4 | 55 | schematic, `signoff run` |
| bias loop phase margin (deg) | 67.0 | 67.1 | 69.8 | 45 | schematic, `signoff run` |
| start-up settling (us) | 11.1 | 24.6 | 8.3 | 100 | schematic, `signoff run` |
| supply current, heater excluded (uA) | 45.2 (42.6 analog, 2.6 logic) | | | 80 at tt | schematic and OpenSTA, `signoff run` |
| dVBE ratio error over one DEM rotation, 40 samples (%) | 3 sigma 0.0074, mean 1.179 | | | 0.15 as 3 sigma | schematic, `signoff run` and `scripts/dem_spread.py` |
| fine-mode noise, estimate from .noise (C rms) | 0.069 | 0.062 | 0.078 | 0.05 (stretch) | schematic, `signoff run` |
| heater on against off, 128 trim cycles (counts) | 0 (trim V), 1 (trim T) | | | 1 | schematic, `make heater-review` |

The dVBE row is held by signoff as mean +- 3 sigma, which the kit model's deterministic 1.18 % excess
fails; the spread alone is checked by `scripts/dem_spread.py` and the row stands in `signoff/pending`
with a reason starting 'tool:'. The noise estimate misses the stretch limit, which gates nothing; its OTA
term is integrated at unity gain over a wider band than the integrator has, so it reads high. The trimmed error, the quantization steps, the trim code and the model's
agreement need the model and the trim sequencer, which are not built yet.

## Using it

On a fresh machine with the tools below:

    make demo     # one 1024-cycle transistor conversion at tt (about 40 minutes), prints its count and temperature
    make check    # everything CI runs: RTL, unit tests, readout check and `signoff run`

`make check` is the test command; `.ci/run` installs what it needs and calls it.

The project needs `signoff`, the sign-off tool of this design environment, with ngspice 45 (with
d_cosim and the Icarus bridge), Icarus Verilog, Yosys with `read_slang`, OpenSTA and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything failing stands in `signoff/pending` with its reason. The last full run, `bash .ci/run` on a
clean clone with an empty HOME, ended with SIGNOFF OPEN and exit 0 after 44 minutes on 8 cores, while
other simulations shared the machine.

Longer runs outside CI:

    make readout        # refit the readout constants from the core bench at tt (results are committed)
    make mismatch-loop  # loop bench over three mismatch samples at tt, recorded in doc/runs/
    make heater-review  # X_V and X_T with the heater off and on, recorded in doc/runs/
    make mismatch-conversion  # the tt conversion over two mismatch samples, recorded in doc/runs/
    make core-corners   # alpha_chord and emitter leakage at the three corners, recorded in doc/runs/

The comparator, phases, drivers and heater have block benches without locked rows (`comparator`,
`phases`, `drivers`, `heater_current`); run them with `signoff sim signoff/ilotrim.toml BENCH --corner tt`.
At tt they gave a 1 mV decision in 1.1 ns, non-overlap gaps of 20 ns, no wrong driver level and a
heater current of 94.5 mA.

## Layout of the repository

| folder | contents |
|---|---|
| `cir/` | one SPICE subcircuit per block; `ilotrim.sp` wires them into `ilotrim_analog` |
| `rtl/` | `ilotrim_ctrl.sv`, the conversion control |
| `benches/` | ngspice decks and command benches, one per sign-off row, and the d_cosim wrapper |
| `scripts/` | measurement code and the readout fit; `readout_constants.py` is generated |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, logic benches in `tests/rtl/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes and recorded runs |

## Pins of the analog level

`ilotrim_analog` is the transistor part; the control logic is joined to it in the benches.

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

COUNT is 18 bits: the ones of both halves in half counts plus each half's final residue decision, so
mu = COUNT / (2 N).
