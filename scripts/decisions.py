#!/usr/bin/env python3
"""Comparator decisions of the whole circuit at CI's settings against a reference setting.

Runs the start of the typical-corner conversion (reset, then integrating cycles) once at CI's settings and
once at the reference (reltol 1e-4 with XSPICE's own truncation tolerance), and prints, for every strobe,
the integrator output less VMID at the strobe and the bit that each run decided, with the run's time points.
The header and the cell netlists come from a run folder of the loop bench (signoff sim ... loop).

    python3 scripts/decisions.py RUN_FOLDER WORK_FOLDER [--stop-us 60]

With --loop it runs the loop bench's three decks instead, from the tree given by --root, and prints their ones
and time points.
"""

import argparse
import bisect
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
STEPS_INCLUDE = ".include benches/strobe_steps.inc"
MARGIN = 1e-3            # decisions closer than this to the reference's threshold are not judged
BIT_DELAY = 20e-9        # Q read this long after the strobe
STROBE_LEVEL = 0.1       # fraction of VDD on the rising strobe where the inputs are read

# name: (truncation tolerance line of the init file, options, regeneration steps, step parameters)
SETTINGS = {
    "ci": ("set xtrtol=7", "", True, None),
    "ci_without_steps": ("set xtrtol=7", "", False, None),
    "reference": ("", ".options reltol=1e-4", False, None),
    "ci_50ps": ("set xtrtol=7", "", True, ".param step_time = 50p step_window = 2.5n"),
}


def read(path):
    with open(path) as handle:
        return handle.read()


def spiceinit(folder, tolerance):
    """The init file that signoff gives ngspice, with the setting's truncation tolerance."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    if tolerance:
        lines.append(tolerance)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck(run_folder, options, steps, stop_us, data_path, parameters=None):
    testbench = read(os.path.join(ROOT, "benches/ilotrim_tb.inc")).replace("$ROOT", ROOT)
    testbench = testbench.replace(".include cir/ilotrim.sp", f".include {ROOT}/cir/ilotrim.sp")
    if STEPS_INCLUDE not in testbench:
        sys.exit("benches/ilotrim_tb.inc does not include the regeneration steps")
    included = read(os.path.join(ROOT, "benches/strobe_steps.inc"))
    if parameters:
        included = re.sub(r"^\.param step_time.*$", parameters, included, flags=re.M)
    testbench = testbench.replace(STEPS_INCLUDE, included if steps else "")
    return f"""start of the typical-corner conversion, comparator decisions
.include {run_folder}/header.spice
.include {run_folder}/cells.spice
{testbench}
.include {ROOT}/benches/typical_code.inc
{options}
.control
set num_threads=1
save v(xdut.OUT) v(xdut.VMID) v(xdut.STROBE) v(COMPARATOR) v(RESET)
tran 50n {stop_us}u
rusage all
wrdata {data_path} v(xdut.OUT) v(xdut.VMID) v(xdut.STROBE) v(COMPARATOR) v(RESET)
.endc
.end
"""


def load(path):
    times, rows = [], []
    for line in read(path).splitlines():
        fields = line.split()
        if fields:
            values = [float(x) for x in fields]
            times.append(values[0])
            rows.append(values[1::2])
    if not times:
        sys.exit(f"no data in {path}")
    return times, rows


def at(times, rows, time):
    high = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    low = high - 1
    span = times[high] - times[low]
    weight = 0.0 if span == 0 else (time - times[low]) / span
    return [a + weight * (b - a) for a, b in zip(rows[low], rows[high])]


def decisions(times, rows, vdd):
    """(strobe time, OUT - VMID at the strobe, bit, reset) for every rise of the strobe.

    The inputs are read where the strobe passes a tenth of VDD, before the tail conducts: at half VDD the
    comparator's kick has already moved OUT, by an amount that depends on the time steps.
    """
    found = []
    level = STROBE_LEVEL * vdd
    for i in range(1, len(times)):
        if rows[i - 1][2] < level <= rows[i][2]:
            weight = (level - rows[i - 1][2]) / (rows[i][2] - rows[i - 1][2])
            strobe = times[i - 1] + weight * (times[i] - times[i - 1])
            out, vmid = at(times, rows, strobe)[:2]
            later = at(times, rows, strobe + BIT_DELAY)
            if strobe + BIT_DELAY <= times[-1]:
                found.append((strobe, out - vmid, int(later[3] > vdd / 2), int(later[4] > vdd / 2)))
    return found


def counts(log):
    figures = {}
    for key, pattern in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                         ("iterations", "Transient iterations"), ("seconds", "Transient analysis time")):
        match = re.search(rf"^{pattern}\s*(?:\(seconds\))?\s*=\s*(\S+)", log, re.M)
        if not match:
            sys.exit(f"no '{pattern}' in the rusage output")
        figures[key] = float(match.group(1))
    return figures


def loop_counts(run_folder, work, root):
    """Ones and rusage counts of the loop bench's three decks, with the loop bench's own deck and figures."""
    sys.path.insert(0, os.path.join(root, "benches"))
    sys.path.insert(0, os.path.join(root, "scripts"))
    import loop
    os.environ["SIGNOFF_HEADER"] = os.path.join(run_folder, "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(run_folder, "cells.spice")
    vdd = float(re.search(r"^\.param vdd=(\S+)", read(os.environ["SIGNOFF_HEADER"]), re.M).group(1))
    code = loop.typical_code()
    spiceinit(work, SETTINGS["ci"][0])
    processes = {}
    for mode, name in loop.MODES.items():
        data = os.path.join(work, f"{name}.data")
        text = loop.deck(mode, code, data).replace("\nwrdata", "\nrusage all\nwrdata", 1)
        with open(os.path.join(work, f"{name}.sp"), "w") as handle:
            handle.write(text)
        log = open(os.path.join(work, f"{name}.log"), "w")
        processes[name] = (mode, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                                                       stderr=subprocess.STDOUT,
                                                       env=dict(os.environ, SPICE_USERINIT_DIR=work)))
    for name, (mode, log, process) in processes.items():
        if process.wait() != 0:
            sys.exit(f"ngspice failed in {name}")
        log.close()
        times, rows = loop.load(os.path.join(work, f"{name}.data"))
        ones, ratio = loop.bitstream_figures(times, rows, mode, code, vdd)
        figures = counts(read(os.path.join(work, f"{name}.log")))
        print(f"{name}: ones {ones}, expected {loop.CYCLES * ratio:.3f}, accepted {figures['accepted']:.0f}, "
              f"rejected {figures['rejected']:.0f}, iterations {figures['iterations']:.0f}, "
              f"seconds {figures['seconds']:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder")
    parser.add_argument("work")
    parser.add_argument("--stop-us", type=float, default=60.0)
    parser.add_argument("--settings", default="ci,reference")
    parser.add_argument("--loop", action="store_true")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in WORK_FOLDER")
    parser.add_argument("--root", default=ROOT)
    arguments = parser.parse_args()
    run_folder = os.path.abspath(arguments.run_folder)
    if arguments.loop:
        os.makedirs(arguments.work, exist_ok=True)
        loop_counts(run_folder, os.path.abspath(arguments.work), os.path.abspath(arguments.root))
        return
    vdd = float(re.search(r"^\.param vdd=(\S+)", read(os.path.join(run_folder, "header.spice")), re.M).group(1))
    names = arguments.settings.split(",")

    processes = {}
    for name in names if not arguments.reuse else []:
        tolerance, options, steps, parameters = SETTINGS[name]
        folder = os.path.join(os.path.abspath(arguments.work), name)
        spiceinit(folder, tolerance)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck(run_folder, options, steps, arguments.stop_us, os.path.join(folder, "run.data"),
                              parameters))
        log = open(os.path.join(folder, "run.log"), "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        processes[name] = (folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT, env=environment))
    results = {}
    for name in names:
        folder = os.path.join(os.path.abspath(arguments.work), name)
        if name in processes:
            _, log, process = processes[name]
            if process.wait() != 0:
                sys.exit(f"ngspice failed in {name}")
            log.close()
        times, rows = load(os.path.join(folder, "run.data"))
        results[name] = (decisions(times, rows, vdd), counts(read(os.path.join(folder, "run.log"))))

    # THRESHOLD
    # The reference's integrating decisions bound its threshold by its highest 0 and its lowest 1. A run
    # agrees with the reference if one threshold separates the decisions of both; otherwise its decisions
    # are judged against the middle of the reference's bounds, except those within MARGIN of it.
    def bounds(found):
        zeros = [x for _, x, bit, reset in found if not reset and not bit]
        ones = [x for _, x, bit, reset in found if not reset and bit]
        return max(zeros, default=-1.0), min(ones, default=1.0)

    reference = results[names[-1]][0]
    low, high = bounds(reference)
    threshold = (low + high) / 2
    print(f"reference_bounds_mv = {1e3 * low:.3f} {1e3 * high:.3f}")

    length = min(len(results[name][0]) for name in names)
    print("strobe_us reset " + " ".join(f"{name}_mv {name}_bit" for name in names) + " (OUT - VMID)")
    for index in range(length):
        fields = [f"{1e6 * reference[index][0]:9.4f} {reference[index][3]}"]
        for name in names:
            _, x, bit, _ = results[name][0][index]
            fields.append(f"{1e3 * x:+9.3f} {bit}")
        print(" ".join(fields))

    wrong_total = 0
    for name in names:
        found, figures = results[name]
        own_low, own_high = bounds(found)
        joint_low, joint_high = max(own_low, low), min(own_high, high)
        if joint_low < joint_high:
            wrong = []
        else:
            wrong = [x for _, x, bit, reset in found
                     if not reset and abs(x - threshold) > MARGIN and bit != int(x > threshold)]
        wrong_total += len(wrong)
        worst = max((abs(x - threshold) for x in wrong), default=0.0)
        print(f"{name}: strobes {len(found)}, highest_0_mv {1e3 * own_low:.3f}, lowest_1_mv {1e3 * own_high:.3f}, "
              f"with_reference_mv {1e3 * joint_low:.3f} {1e3 * joint_high:.3f}, wrong {len(wrong)}, "
              f"worst_wrong_mv {1e3 * worst:.3f}, accepted {figures['accepted']:.0f}, "
              f"rejected {figures['rejected']:.0f}, iterations {figures['iterations']:.0f}, "
              f"seconds {figures['seconds']:.0f}")
    print(f"wrong_decisions = {wrong_total}")


if __name__ == "__main__":
    main()
