#!/usr/bin/env python3
"""Bitstream of the whole circuit on transistors against its own front-end voltages.

Runs 128 integrating cycles in each mode (convert, trim V, trim T) at the typical trim code and prints the
ones, the ratio its own sampled voltages predict, and the worst count error of the three modes. The model,
with its own block simulations at the corner, runs the same cycles, and model_diff is its worst difference.
"""

import bisect
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import measure  # noqa: E402
import model_sim  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CYCLES = 128
MODES = {0: "convert", 1: "trim_v", 2: "trim_t"}
STOP_US = 6.5 + CYCLES + 4
PERIOD = 1e-6          # CLK period of the bench
CLOCK_DELAY = 0.5e-6   # first CLK rise
READ_PHASE = 0.48      # emitters read 20 ns before phase 1 ends, as a fraction of the period
PACKET_PHASE = 0.7     # packet bit read in phase 2


def read(path):
    with open(path) as handle:
        return handle.read()


def typical_code():
    for line in read(os.path.join(ROOT, "benches/typical_code.inc")).splitlines():
        if line.startswith(".param code"):
            return int(line.split("=")[1])
    raise measure.MeasureError("no typical code")


def integration():
    """Gear for a recorded settling run: trapezoidal integration alternates from step to step on the emitters."""
    method = os.environ.get("LOOP_INTEGRATION", "trap")
    if method not in ("trap", "gear"):
        raise measure.MeasureError(f"unknown integration method {method}")
    return f".options method={method}"


def testbench():
    """The whole-circuit testbench with its includes made absolute, for decks that run in another folder."""
    text = read(os.path.join(ROOT, "benches/ilotrim_tb.inc")).replace("$ROOT", ROOT)
    text = text.replace(".include cir/ilotrim.sp", f".include {ROOT}/cir/ilotrim.sp")
    return text.replace(".include benches/strobe_steps.inc", f".include {ROOT}/benches/strobe_steps.inc")


def deck(mode, code, data_path, heat=0):
    return f"""bitstream of the whole circuit, mode {mode}, heater {'on' if heat else 'off'}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{testbench()}
.param mode = {mode}
.param code = {code}
.param heat = {heat}
{integration()}
.control
set num_threads=1
save v(BS) v(RESET) v(VREF) v(VREFN) v(xdut.EA) v(xdut.EB) v(xdut.BASE) v(xdut.PH2)
tran 50n {STOP_US}u
rusage all
wrdata {data_path} v(BS) v(RESET) v(VREF) v(VREFN) v(xdut.EA) v(xdut.EB) v(xdut.BASE) v(xdut.PH2)
.endc
.end
"""


def load(path):
    """Columns of an ngspice wrdata file: time then value for each vector."""
    times, rows = [], []
    for line in read(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        times.append(values[0])
        rows.append(values[1::2])
    if not times:
        raise measure.MeasureError(f"no data in {path}")
    return times, rows


def at(times, rows, time):
    """Linear interpolation of every column at one time."""
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[-1]:
        raise measure.MeasureError(f"time {time} outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = 0.0 if span == 0 else (time - times[low]) / span
    return [a + weight * (b - a) for a, b in zip(rows[low], rows[high])]


def frontend_sample(ea, eb, base):
    """VBE of the single-unit PNP and delta-VBE from one reading of the emitters and the base."""
    return min(ea, eb) - base, abs(ea - eb)


def first_cycle(times, rows, vdd):
    """CLK rise that starts the first integrating cycle: the one in which the first half's reset falls."""
    reset_index = next((i for i in range(1, len(times)) if rows[i - 1][1] > vdd / 2 >= rows[i][1]), None)
    if reset_index is None:
        raise measure.MeasureError("integrator reset never released")
    return CLOCK_DELAY + math.floor((times[reset_index] - CLOCK_DELAY) / PERIOD) * PERIOD


def settling_error(times, rows, vdd):
    """Worst settling error of the single-unit emitter at the end of phase 2 of a VBE packet, in volts.

    In the first half of a conversion C_V joins the low emitter in phase 2 of a VBE packet (bs = 1). The
    emitter is unloaded through phase 1, so its VBE there is the final value that phase 2 must return to.
    Phase 2 is taken to end 10 ns before PH2 falls, which is just after the next CLK rise.
    """
    start = first_cycle(times, rows, vdd)
    worst = None
    for cycle in range(CYCLES):
        cycle_start = start + cycle * PERIOD
        if at(times, rows, cycle_start + PACKET_PHASE * PERIOD)[0] < vdd / 2:
            continue
        row = at(times, rows, cycle_start + READ_PHASE * PERIOD)
        low_on_a = row[4] < row[5]
        final = (row[4] if low_on_a else row[5]) - row[6]
        first = bisect.bisect_right(times, cycle_start + 0.6 * PERIOD)
        last = bisect.bisect_left(times, cycle_start + 1.3 * PERIOD)
        fall = next((times[i] for i in range(first, last) if rows[i - 1][7] >= vdd / 2 > rows[i][7]), None)
        if fall is None:
            raise measure.MeasureError(f"PH2 never falls in cycle {cycle}")
        row = at(times, rows, fall - 10e-9)
        error = (row[4] if low_on_a else row[5]) - row[6] - final
        if worst is None or abs(error) > abs(worst):
            worst = error
    if worst is None:
        raise measure.MeasureError("no VBE packet in the run")
    return worst


def bitstream_figures(times, rows, mode, code, vdd):
    """Ones of the first CYCLES integrating cycles and the ratio predicted by the sampled voltages.

    A cycle starts on a CLK rise (0.5 us, then every 1 us). The emitters are read 20 ns before phase 1
    ends, when the sampling capacitors have settled on them, and the packet bit in phase 2.
    """
    start = first_cycle(times, rows, vdd)
    ones = 0
    vbe = dvbe = vref = 0.0
    for cycle in range(CYCLES):
        cycle_start = start + cycle * PERIOD
        bs = at(times, rows, cycle_start + PACKET_PHASE * PERIOD)[0]
        _, _, ref, refn, ea, eb, base = at(times, rows, cycle_start + READ_PHASE * PERIOD)[:7]
        ones += 1 if bs > vdd / 2 else 0
        sample_vbe, sample_dvbe = frontend_sample(ea, eb, base)
        vbe += sample_vbe
        dvbe += sample_dvbe
        vref += ref - refn
    vbe, dvbe, vref = vbe / CYCLES, dvbe / CYCLES, vref / CYCLES
    alpha = measure.capacitor_alpha(code)
    if mode == 0:
        ratio = measure.mu(vbe, dvbe, alpha)
    elif mode == 1:
        ratio = vbe / vref
    else:
        ratio = alpha * dvbe / vref
    return ones, ratio


def run_cases(cases, work, vdd, code):
    """Run (name, mode, heat) cases one after another, one ngspice thread each; return {name: (ones, ratio)}.

    signoff already runs the corners side by side, so a corner's own cases must not add processes.
    """
    results = {}
    for name, mode, heat in cases:
        deck_path = os.path.join(work, f"{name}.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(mode, code, os.path.join(work, f"{name}.data"), heat))
        with open(os.path.join(work, f"{name}.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", deck_path], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            sys.exit(f"ngspice failed in {name}")
        times, rows = load(os.path.join(work, f"{name}.data"))
        results[name] = bitstream_figures(times, rows, mode, code, vdd)
        if mode == 0:
            results["settling"] = settling_error(times, rows, vdd)
    return results


def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = typical_code()
    results = run_cases([(MODES[mode], mode, 0) for mode in MODES], work, vdd, code)
    errors = []
    for mode in MODES:
        ones, ratio = results[MODES[mode]]
        error = ones - CYCLES * ratio
        errors.append(error)
        print(f"ones_{MODES[mode]} = {ones}")
        print(f"expected_{MODES[mode]} = {CYCLES * ratio:.3f}")
        print(f"count_error_{MODES[mode]} = {error:.3f}")
    print(f"count_error = {measure.worst(errors):.3f}")
    print(f"vbe_settling_mv = {1e3 * results['settling']:.4f}")

    # THE MODEL OVER THE SAME CYCLES
    # The model runs at the corner's temperature only, so its front-end table spans four points around it
    # (the fewest that its interpolation takes) instead of the model bench's nine from 0 to 110 C.
    temp = float(os.environ["SIGNOFF_TEMP"])
    model, _ = model_sim.prepare(os.path.join(work, "model"), vdd, float(os.environ["SIGNOFF_VREF"]),
                                 [temp - 2.0, temp - 1.0, temp, temp + 1.0])
    differences = []
    for mode in MODES:
        ones = model.ones(mode, temp, code)
        differences.append(ones - results[MODES[mode]][0])
        print(f"model_ones_{MODES[mode]} = {ones}")
    print(f"model_diff = {model_sim.worst_signed(differences)}")


if __name__ == "__main__":
    main()
