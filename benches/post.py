#!/usr/bin/env python3
"""Figures computed from a bench's log: python3 benches/post.py BENCH (reads $SIGNOFF_DIR/run.log)."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import measure  # noqa: E402


def corner_temp():
    return float(os.environ["SIGNOFF_TEMP"])


def check_fallbacks(log, rows, temperature_sweep):
    """Fail on an operating point that fell back to a transient op and cannot be shown settled.

    With a temperature sweep, such a point must lie within 0.05 % of the line of delta-VBE / T through its
    state's other points. A run at one temperature has no such line, so any fallback fails it.
    """
    fell_back, after_last = measure.fallbacks(log, "state")
    if after_last:
        raise measure.MeasureError("an operating point outside the DEM states fell back to a transient op, "
                                   "which this run cannot check")
    for index in sorted(fell_back):
        key, state, _, _ = rows[index]
        if not temperature_sweep:
            raise measure.MeasureError(f"the operating point of state {state} at {key:g} fell back to a transient "
                                       "op, which a run at one temperature cannot check")
        ratios = []
        for temp, other_state, vea, veb in sorted(rows):
            if other_state == state:
                low, high = (vea, veb) if measure.single_on_a(state) else (veb, vea)
                ratios.append((temp, (high - low) / (temp + 273.15)))
        error = measure.settling_error(ratios, [temp for temp, _ in ratios].index(key))
        if abs(error) > measure.SETTLED_TOLERANCE:
            raise measure.MeasureError(f"the transient op of state {state} at {key:g} C did not settle "
                                       f"({100 * error:+.3f} % off PTAT)")
    return len(fell_back)


def core(log):
    rows = measure.parse_states(log)
    fallbacks = check_fallbacks(log, rows, True)
    front = measure.frontend(rows)
    if 27.0 not in front or 67.0 not in front:
        raise measure.MeasureError("core run lacks 27 C or 67 C")
    alpha = measure.alpha_chord(front[27.0], front[67.0])
    figures = measure.parse_figures(log, ["leak_free_v", "leak_forced_a"])
    thermal = measure.BOLTZMANN_OVER_Q * (corner_temp() + 273.15)
    leak = figures["leak_forced_a"] * math.exp((figures["leak_free_v"] - 0.5) / thermal)
    vbe, dvbe = front[27.0]
    with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")) as handle:
        roles = measure.core_roles(handle.read())
    unit, cascode, switch, drop = measure.core_headroom(measure.parse_show(log, "headroom"), roles)
    return {
        "alpha_chord": alpha,
        "typical_code": measure.trim_code(alpha),
        "vbe27_v": vbe,
        "dvbe27_mv": 1e3 * dvbe,
        "leak_na": 1e9 * leak,
        "op_fallbacks": fallbacks,
        "unit_margin_v": unit,
        "cascode_margin_v": cascode,
        "switch_margin_v": switch,
        "switch_drop_v": drop,
    }


def dem(log):
    rows = measure.parse_states(log)
    check_fallbacks(log, rows, False)
    front = measure.frontend(rows)
    if len(front) != 1:
        raise measure.MeasureError("dem run must hold one temperature")
    (vbe, dvbe), = front.values()
    return {"ratio_error_pct": measure.ratio_error_pct(dvbe, corner_temp()), "dvbe_mv": 1e3 * dvbe}


def supply(log):
    import readout_constants

    # the state lines of this bench carry the supply voltage in their first column
    rows = measure.parse_states(log)
    check_fallbacks(log, rows, False)
    front = measure.frontend(rows)
    if len(front) != 2:
        raise measure.MeasureError("supply run must hold two supplies")
    code = readout_constants.TYPICAL_CODE
    readings = {}
    for vdd, (vbe, dvbe) in front.items():
        value = measure.mu(vbe, dvbe, measure.capacitor_alpha(code))
        value = measure.mu_prime(value, code)
        constants = readout_constants.CONSTANTS
        readings[vdd] = constants["A"] * value + constants["C"] * value * value - constants["B"]
    low, high = readings[min(readings)], readings[max(readings)]
    return {"shift_c": abs(high - low), "reading_low_c": low, "reading_high_c": high}


def sampled_frontend(times, rows, vdd):
    """Mean VBE and delta-VBE over the integrating cycles; columns RESET, EA, EB, BASE.

    A cycle integrates when RESET is low at the end of its phase 1, where the emitters are read as in loop.
    """
    import loop

    cycles = 0
    vbe = dvbe = 0.0
    start = loop.CLOCK_DELAY
    while start + loop.READ_PHASE * loop.PERIOD <= times[-1]:
        reset, ea, eb, base = loop.at(times, rows, start + loop.READ_PHASE * loop.PERIOD)
        if reset < vdd / 2:
            cycles += 1
            sample_vbe, sample_dvbe = loop.frontend_sample(ea, eb, base)
            vbe += sample_vbe
            dvbe += sample_dvbe
        start += loop.PERIOD
    if cycles == 0:
        raise measure.MeasureError("no integrating cycle in the run")
    return cycles, vbe / cycles, dvbe / cycles


def conversion(log, data_path=None):
    import loop
    import readout_constants

    figures = measure.parse_figures(log, ["count", "cycles", "code", "done"])
    if figures["done"] < 0.5:
        raise measure.MeasureError("conversion did not finish")
    count, cycles, code = int(figures["count"]), int(figures["cycles"]), int(figures["code"])
    reading = measure.temperature(count, cycles, code, readout_constants.CONSTANTS)

    # RATIO PREDICTED BY THE SAMPLED FRONT END
    if data_path is None:
        data_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "frontend.data")
    times, rows = loop.load(data_path)
    integrating, vbe, dvbe = sampled_frontend(times, rows, float(os.environ["SIGNOFF_VDD"]))
    if integrating != cycles:
        raise measure.MeasureError(f"{integrating} integrating cycles, expected {cycles}")
    ratio = measure.mu(vbe, dvbe, measure.capacitor_alpha(code))
    predicted = measure.temperature_of_mu(ratio, code, readout_constants.CONSTANTS)
    return {
        "reading_c": reading,
        "error_c": abs(reading - corner_temp()),
        "predicted_ratio": ratio,
        "predicted_reading_c": predicted,
        # the readout's mu against the front end's ratio, and COUNT against it as it stands
        "residue_half_counts": 2 * cycles * (measure.mu_of_count(count, cycles) - ratio),
        "count_residue_half_counts": count - 2 * cycles * ratio,
        "vbe_mv": 1e3 * vbe,
        "dvbe_mv": 1e3 * dvbe,
    }


def noise(log):
    """Fine-mode noise from .noise of the front end and of the integrator in its transfer phase.

    Per cycle the integrator gains the charge of C_V, C_A and C_R (C_s) with the sampling noise of phase 1 on
    their top plates and the summing node's noise at the end of phase 2 on their top plates. C_R moves no
    charge in a conversion, but its top plate is switched like the others. The hold capacitor and
    C_int stay on the summing node, so their share of that node's noise cancels from one cycle to the next and
    leaves only the first and last sample. The phase-2 noise is taken from the summing node of the
    integrator with its own loop, so it follows the closed loop's bandwidth.
    """
    import readout_constants

    figures = measure.parse_figures(log, ["vbe_noise_v", "dvbe_noise_v", "transfer_noise_v", "c_v_f", "c_r_f",
                                          "vbe_v", "dvbe_v"])
    check_fallbacks(log, [], False)
    code = readout_constants.TYPICAL_CODE
    alpha = measure.capacitor_alpha(code)
    kelvin = corner_temp() + 273.15

    # charge noise of one cycle, in volts on C_V
    switched = 1 + alpha + figures["c_r_f"] / figures["c_v_f"]
    sampling = 1.380649e-23 * kelvin * switched / figures["c_v_f"]
    front = figures["vbe_noise_v"] ** 2 + (alpha * figures["dvbe_noise_v"]) ** 2
    transfer = (figures["transfer_noise_v"] * switched) ** 2
    cycle = math.sqrt(sampling + front + transfer)

    full_scale = figures["vbe_v"] + alpha * figures["dvbe_v"]
    sigma_mu = cycle / (math.sqrt(8192) * full_scale)
    value = measure.mu_prime(measure.mu(figures["vbe_v"], figures["dvbe_v"], alpha), code)
    constants = readout_constants.CONSTANTS
    slope = (constants["A"] + 2 * constants["C"] * value) * measure.TRIM_STEPS / (768 + code)
    return {
        "cycle_noise_mv": 1e3 * cycle,
        "sampling_noise_mv": 1e3 * math.sqrt(sampling),
        "front_noise_mv": 1e3 * math.sqrt(front),
        "transfer_noise_mv": 1e3 * math.sqrt(transfer),
        "fine_rms_c": slope * sigma_mu,
    }


BENCHES = {"core": core, "dem": dem, "supply": supply, "conversion": conversion, "noise": noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: post.py " + "|".join(BENCHES))
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path) as handle:
        log = handle.read()
    for name, value in BENCHES[argv[1]](log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
