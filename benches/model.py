#!/usr/bin/env python3
"""Trims and conversions of the real-number model with block parameters of this corner."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import measure  # noqa: E402
import model_sim  # noqa: E402
import readout_constants  # noqa: E402
import trim_reference  # noqa: E402

RISES = [35.0, 40.0, 45.0]
DRIFT_TAU = 1.0
AMBIENTS = [25.0, 29.0]
SWEEP = [float(t) for t in range(0, 111)]
FAST_COARSE = [0.25 * i for i in range(0, 441)]
FINE_SEARCH = {"ends": [(0.0, 1.0), (109.0, 110.0)], "span": 1.0, "spacing": 0.02, "tolerance": 5e-4}
FAST_SEARCH = {"ends": [(0.0, 2.0), (108.0, 110.0)], "span": 2.0, "spacing": 0.1, "tolerance": 1e-3}


def errors(model, code, fine, temps=SWEEP):
    cycles = model_sim.FINE_CYCLES if fine else model_sim.FAST_CYCLES
    counts = model.counts(temps, fine, code)
    readings = [measure.temperature(count, cycles, code, readout_constants.CONSTANTS) for count in counts]
    return counts, [reading - temp for reading, temp in zip(readings, temps)]


def sweep(model, code, fine, sweeps):
    """Counts and errors over SWEEP at one code and mode; `sweeps` keeps each one, so none runs twice."""
    if (code, fine) not in sweeps:
        sweeps[(code, fine)] = errors(model, code, fine)
    return sweeps[(code, fine)]


def step(model, code, fine, coarse_temps, coarse_counts, search):
    """Widest one-COUNT interval in the end windows and around the widest plateau of the coarse sweep."""
    middle = model_sim.widest_coarse_interval(coarse_temps, coarse_counts, search["span"])
    windows = search["ends"] + [middle]
    found = model_sim.find_transitions(lambda temps: model.counts(temps, fine, code), windows,
                                       search["spacing"], search["tolerance"])
    widths = [model_sim.widest_step(items) for items in found]
    if any(width is None for width in widths):
        raise measure.MeasureError(f"a step window held fewer than two COUNT changes: {windows}")
    return max(widths), middle


def write_errors(path, untrimmed, fine_by_rise, fast):
    """Fine errors untrimmed and after each trim, and fast errors after the 40 C trim, against temperature."""
    with open(path, "w") as handle:
        handle.write("# temp_c untrimmed fine_35 fine_40 fine_45 fast_40\n")
        for index, temp in enumerate(SWEEP):
            values = [untrimmed[index]] + [series[index] for series in fine_by_rise] + [fast[index]]
            handle.write(f"{temp:.2f} " + " ".join(f"{value:+.4f}" for value in values) + "\n")


def bias_record(model, path, code, counts, temps, cycles):
    """COUNT / (2 N) - mu in counts of N against the front end's own ratio, written to `path`."""
    table = model_sim.read_frontend(model.parameters)
    alpha = model_sim.read_alpha(model.parameters)[code]
    values = []
    with open(path, "w") as handle:
        handle.write("# temp_c count mu bias_counts\n")
        for temp, count in zip(temps, counts):
            ratio = model_sim.frontend_ratio(table, temp, alpha)
            value = cycles * (count / (2 * cycles) - ratio)
            values.append(value)
            handle.write(f"{temp:.2f} {count} {ratio:.7f} {value:+.4f}\n")
    return min(values), max(values)


def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    model, blocks = model_sim.prepare(work, vdd, vref)
    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")

    # TRIMS AT 27 C
    codes = []
    mismatches = 0
    failed = []
    for rise in RISES:
        trim = model.trim(rise)
        if len(trim["counts"]) != 6:
            raise measure.MeasureError(f"the {rise:.0f} C trim ran {len(trim['counts'])} conversions")
        reference, reference_fail, _ = trim_reference.solve(*trim["counts"])
        mismatches += int((reference, reference_fail) != (trim["code"], trim["fail"]))
        if trim["fail"]:
            failed.append(f"the {rise:.0f} C trim failed")
        codes.append(trim["code"])
        counts = trim["counts"]
        print(f"trim_counts_{rise:.0f}: " + " ".join(str(c) for c in counts))
        print(f"trim_code_{rise:.0f} = {trim['code']}")
        print(f"reference_code_{rise:.0f} = {reference}")
        print(f"trim_fail_{rise:.0f} = {int(trim['fail'])}")
        print(f"reference_fail_{rise:.0f} = {int(reference_fail)}")
        print(f"trim_dt_{rise:.0f} = {counts[4] - counts[1]}")
    drift = model.trim(40.0, tau=DRIFT_TAU)
    print(f"trim_fail_drifting = {int(drift['fail'])}")
    print(f"code_mismatch = {mismatches}")

    # A failed trim leaves code 32, whose error can meet the trimmed-error rows at tt by itself.
    if not drift["fail"]:
        failed.append("the trim on a drifting die passed")
    if failed:
        raise measure.MeasureError(", ".join(failed) + "; no trimmed figure is given")

    # FINE AND FAST CONVERSIONS AT THE TRIMMED CODES
    sweeps = {}
    fine_by_code, fast_by_code = {}, {}
    for code in sorted(set(codes)):
        fine_by_code[code] = sweep(model, code, True, sweeps)[1]
        fast_by_code[code] = sweep(model, code, False, sweeps)[1]
        print(f"fine_error_code_{code} = {model_sim.worst_signed(fine_by_code[code]):.4f}")
    fine_errors = [value for values in fine_by_code.values() for value in values]
    fast_errors = [value for values in fast_by_code.values() for value in values]
    typical = readout_constants.TYPICAL_CODE
    untrimmed = sweep(model, typical, True, sweeps)[1]
    print(f"trimmed_error_c = {measure.worst(fine_errors):.4f}")
    print(f"untrimmed_error_c = {measure.worst(untrimmed):.4f}")
    print(f"fast_trimmed_error_c = {measure.worst(fast_errors):.4f}")
    write_errors(os.path.join(work, "errors.txt"), untrimmed, [fine_by_code[code] for code in codes],
                 fast_by_code[codes[RISES.index(40.0)]])

    # TRIM AMBIENT OFF 27 C
    # The readout constants stay those of a 27 C trim, so a trim at another ambient shows its own error.
    # A failed trim leaves code 32, and its error is that of code 32.
    for ambient in AMBIENTS:
        trim = model.trim(40.0, ambient=ambient)
        values = sweep(model, trim["code"], True, sweeps)[1]
        print(f"ambient_{ambient:.0f}_code = {trim['code']}")
        print(f"ambient_{ambient:.0f}_fail = {int(trim['fail'])}")
        print(f"ambient_{ambient:.0f}_error_c = {measure.worst(values):.4f}")

    # QUANTIZATION STEPS AT THE 40 C CODE
    code = codes[RISES.index(40.0)]
    fine_counts = sweep(model, code, True, sweeps)[0]
    fine_step, fine_window = step(model, code, True, SWEEP, fine_counts, FINE_SEARCH)
    fast_counts = model.counts(FAST_COARSE, False, code)
    fast_step, fast_window = step(model, code, False, FAST_COARSE, fast_counts, FAST_SEARCH)
    print(f"fine_step_window: {fine_window[0]:.2f} to {fine_window[1]:.2f} C")
    print(f"fast_step_window: {fast_window[0]:.2f} to {fast_window[1]:.2f} C")
    print(f"fine_step_c = {fine_step:.5f}")
    print(f"fast_step_c = {fast_step:.5f}")

    # COUNT BIAS
    low, high = bias_record(model, os.path.join(work, "count_bias.txt"), code, fine_counts, SWEEP,
                            model_sim.FINE_CYCLES)
    print(f"count_bias_min_counts = {low:.4f}")
    print(f"count_bias_max_counts = {high:.4f}")
    print(f"count_bias_span_counts = {high - low:.4f}")

    print(f"model_cycles_millions = {model.cycles / 1e6:.2f}")
    print(f"model_batches = {model.batches}")
    print(f"cpu_s = {model_sim.cpu_seconds():.1f}")


def demo():
    """Block simulations, one 40 C trim at 27 C and one fine conversion at 27 C."""
    work = os.environ["SIGNOFF_DIR"]
    model, _ = model_sim.prepare(work, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
    trim = model.trim(40.0)
    count, = model.counts([model_sim.TRIM_AMBIENT], True, trim["code"])
    reading = measure.temperature(count, model_sim.FINE_CYCLES, trim["code"], readout_constants.CONSTANTS)
    print(f"trim_code = {trim['code']}")
    print(f"trim_fail = {int(trim['fail'])}")
    print(f"count = {count}")
    print(f"reading_c = {reading:.3f}")
    print(f"die_c = {model_sim.TRIM_AMBIENT:.3f}")


if __name__ == "__main__":
    try:
        demo() if sys.argv[1:] == ["demo"] else main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
