#!/usr/bin/env python3
"""One 1024-cycle conversion of the whole circuit at the typical trim code, its two chopped halves side by side.

The first half runs from reset to the decision on its final residue. The second half starts its conversion
directly in the chopped half, in the sequencer state that the first half is expected to end in
(benches/second_half.txt), so that both can run at once, one ngspice thread each. Once both have finished,
the first half's end state must equal the second half's start; where it does not, the second half is run
again from the state that the first half ended in. COUNT is the sum of the two halves. The second half
starts from the circuit's operating point, not from the end of the first; beside a whole conversion both
read COUNT 1003 (doc/runs/run-time.rst).

With --whole the conversion runs in one piece, as the recorded sweep does at corners where no expected
state is kept, and the model converts at the same corner, temperature and code beside it.
"""

import os
import re
import subprocess
import sys

import loop
import post

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import decisions as strobes  # noqa: E402

ROOT = loop.ROOT
CYCLES = 1024
HALF_US = 513           # the second half's cycles start this much later in a whole conversion
FIRST_STOP_US = 520.2   # first half's last decision at about 519.54 us
SECOND_STOP_US = 521
COUNT_AT_US = 520.5
WHOLE_STOP_US = HALF_US + SECOND_STOP_US
STATE = ("pointer_vbe", "pointer_dvbe", "dem_state", "packet")
HALF_END = re.compile(r"^half_end chop = (\d) ones = (\d+) decision = (\d) pointer_vbe = (\d+) "
                      r"pointer_dvbe = (\d+) dem_state = (\d+) packet = (\d)$", re.M)
HALF_START = re.compile(r"^half_start chop = 1 pointer_vbe = (\d+) pointer_dvbe = (\d+) dem_state = (\d+) "
                        r"packet = (\d)$", re.M)
PINS = [f"COUNT{bit}" for bit in range(18)] + [f"TRIM{bit}" for bit in range(6)] + ["DONE"]
STROBE_VECTORS = "v(xdut.OUT) v(xdut.VMID) v(xdut.STROBE) v(COMPARATOR) v(RESET)"
MARGIN = 1e-3           # a decision this close to the threshold is not judged


def expected_state():
    state = {}
    for line in loop.read(os.path.join(ROOT, "benches/second_half.txt")).splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = (field.strip() for field in line.split("="))
            state[name] = int(value)
    if sorted(state) != sorted(STATE):
        raise SystemExit("benches/second_half.txt must give " + ", ".join(STATE))
    return state


def deck(name, stop_us, data_path, second_half=None, pins_at_us=None):
    testbench = loop.testbench()
    if second_half is not None:
        image = 'ilotrim_digital_cosim.vvp"'
        if testbench.count(image) != 1:
            raise SystemExit("the testbench's logic model has moved; the second half can't be given its state")
        arguments = " ".join(['"+second_half"'] + [f'"+{key}={second_half[key]}"' for key in STATE])
        testbench = testbench.replace(image, f"{image} {arguments}")
    code = loop.read(os.path.join(ROOT, "benches/typical_code.inc"))
    pins = " ".join(f"v({pin})" for pin in PINS)
    if pins_at_us is None and second_half is not None:
        pins_at_us = COUNT_AT_US
    measures = "\n".join(f"meas tran {pin.lower()} find v({pin}) at = {pins_at_us}u" for pin in PINS)
    return f"""{name} of one 1024-cycle conversion of the whole circuit at the typical trim code
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{testbench}
{code}
.control
set num_threads=1
save v(RESET) v(xdut.EA) v(xdut.EB) v(xdut.BASE) {pins} {STROBE_VECTORS}
tran 50n {stop_us}u
rusage all
wrdata {data_path} v(RESET) v(xdut.EA) v(xdut.EB) v(xdut.BASE)
wrdata {strobe_path(data_path)} {STROBE_VECTORS}
{measures if pins_at_us is not None else ""}
.endc
.end
"""


def strobe_path(data_path):
    return data_path.replace(".data", "_strobes.data")


def threshold(found):
    """The threshold on OUT - VMID that the fewest integrating decisions contradict by more than MARGIN.

    Returns the threshold and the decisions that contradict it. Reset cycles are left out.
    """
    judged = [(x, bit) for _, x, bit, reset in found if not reset]
    best = None
    for candidate in sorted({x for x, _ in judged}):
        wrong = [(x, bit) for x, bit in judged
                 if (bit and x < candidate - MARGIN) or (not bit and x > candidate + MARGIN)]
        if best is None or len(wrong) < len(best[1]):
            best = (candidate, wrong)
    return best[0], best[1], len(judged)


def start(name, text, work):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(work, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=work, stdout=log, stderr=subprocess.STDOUT), log


def finish(runs, work):
    """Wait for every run of {name: (process, log)}; return {name: (log text, CPU seconds)}."""
    results = {}
    waiting = {process.pid: (name, process, log) for name, (process, log) in runs.items()}
    while waiting:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in waiting:
            continue
        name, process, log = waiting.pop(pid)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            sys.exit(f"ngspice failed in {name} (see {name}.log)")
        results[name] = (loop.read(os.path.join(work, f"{name}.log")), usage.ru_utime + usage.ru_stime)
    return results


def half_end(log, name, chop):
    ends = HALF_END.findall(log)
    if len(ends) != 1 or int(ends[0][0]) != chop:
        sys.exit(f"{name} did not end exactly one {'second' if chop else 'first'} half")
    fields = [int(value) for value in ends[0]]
    return fields[1], fields[2], dict(zip(STATE, fields[3:]))


def pins(log, name, expected):
    """COUNT and the trim code on the pins at the end; COUNT must equal the sequencer's own `expected`."""
    levels = {pin: float(value) > 0.9 for pin, value in
              re.findall(r"^(count\d+|trim\d|done)\s*=\s*(\S+)", log, re.M)}
    if len(levels) != len(PINS) or not levels["done"]:
        sys.exit(f"{name} did not finish its conversion")
    count = sum(1 << bit for bit in range(18) if levels[f"count{bit}"])
    if count != expected:
        sys.exit(f"{name}: COUNT {count} on the pins, {expected} from the sequencer")
    return sum(1 << bit for bit in range(6) if levels[f"trim{bit}"])


def second_half_count(log, name, state):
    starts = HALF_START.findall(log)
    if len(starts) != 1 or dict(zip(STATE, (int(value) for value in starts[0]))) != state:
        sys.exit(f"{name} did not start its half in the state it was given")
    ones, decision, _ = half_end(log, name, 1)
    return ones, decision, pins(log, name, 2 * ones + decision)


def frontend(work, first, second):
    """Both halves' front-end data on the time axis of one conversion."""
    path = os.path.join(work, "frontend.data")
    with open(path, "w") as out:
        for line in open(first):
            if line.split() and float(line.split()[0]) <= FIRST_STOP_US * 1e-6:
                out.write(line)
        for line in open(second):
            fields = line.split()
            if fields and float(fields[0]) + HALF_US * 1e-6 > FIRST_STOP_US * 1e-6:
                # wrdata repeats the time before every vector
                fields[::2] = [repr(float(time) + HALF_US * 1e-6) for time in fields[::2]]
                out.write(" ".join(fields) + "\n")
    return path


def report(work, count, code, data_path, names):
    """Print the conversion's figures and its decisions against one threshold."""
    log = f"count = {count}\ncycles = {CYCLES}\ncode = {code}\ndone = 1\n"
    figures = post.conversion(log, data_path)
    print(log, end="")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # DECISIONS AGAINST ONE THRESHOLD
    # Every bit should follow the integrator's side of one threshold. A bit more than MARGIN on the wrong
    # side of the best one was made by the time steps, not by the comparator.
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = []
    for name in names:
        times, rows = strobes.load(strobe_path(os.path.join(work, f"{name}.data")))
        found += strobes.decisions(times, rows, vdd)
    level, wrong, judged = threshold(found)
    print(f"decisions_judged = {judged}")
    print(f"decision_threshold_mv = {1e3 * level:.3f}")
    print(f"decisions_off_threshold = {len(wrong)}")
    print(f"decisions_worst_off_mv = {1e3 * max((abs(x - level) for x, _ in wrong), default=0.0):.3f}")


def halves(work):
    expected = expected_state()
    runs = {"first_half": start("first_half", deck("first half", FIRST_STOP_US, "first_half.data"), work),
            "second_half": start("second_half", deck("second half", SECOND_STOP_US, "second_half.data", expected),
                                 work)}
    results = finish(runs, work)

    # THE FIRST HALF'S END AGAINST THE SECOND HALF'S START
    first_ones, first_residue, ended = half_end(results["first_half"][0], "first_half", 0)
    with open(os.path.join(work, "second_half.txt"), "w") as handle:
        handle.write("".join(f"{key} = {ended[key]}\n" for key in STATE))
    restarted = int(ended != expected)
    if restarted:
        print(f"the first half ended in {ended}, not in the expected {expected}; second half run again",
              file=sys.stderr)
        results.update(finish({"second_half": start(
            "second_half", deck("second half", SECOND_STOP_US, "second_half.data", ended), work)}, work))
    second_ones, last_residue, code = second_half_count(results["second_half"][0], "second_half", ended)

    count = 2 * (first_ones + second_ones) + first_residue + last_residue
    report(work, count, code, frontend(work, os.path.join(work, "first_half.data"),
                                       os.path.join(work, "second_half.data")), ("first_half", "second_half"))
    print(f"second_half_restarted = {restarted}")
    print(f"cpu_first_half_s = {results['first_half'][1]:.1f}")
    print(f"cpu_second_half_s = {results['second_half'][1]:.1f}")


def whole_count(log):
    """COUNT and trim code of a conversion run in one piece, its two halves' ends in order.

    The sequencer's ones run on through the chopped half, so the second end carries the conversion's total.
    """
    ends = HALF_END.findall(log)
    if [int(end[0]) for end in ends] != [0, 1]:
        sys.exit("the whole conversion did not end its two halves in order")
    count = 2 * int(ends[1][1]) + int(ends[0][2]) + int(ends[1][2])
    return count, pins(log, "whole", count)


def whole_figures(work, log):
    """Figures of a conversion run in one piece, and the model's COUNT at the same corner, temperature and code."""
    import model_sim

    count, code = whole_count(log)
    report(work, count, code, os.path.join(work, "whole.data"), ("whole",))

    # As in the loop bench, the front-end table spans the four points around the temperature that its
    # interpolation takes.
    temp = float(os.environ["SIGNOFF_TEMP"])
    model, _ = model_sim.prepare(os.path.join(work, "model"), float(os.environ["SIGNOFF_VDD"]),
                                 float(os.environ["SIGNOFF_VREF"]), [temp - 2.0, temp - 1.0, temp, temp + 1.0])
    model_count, = model.counts([temp], False, code)
    print(f"model_count = {model_count}")
    print(f"model_diff_half_counts = {model_count - count}")


def whole(work):
    results = finish({"whole": start("whole", deck("whole", WHOLE_STOP_US, "whole.data",
                                                   pins_at_us=HALF_US + COUNT_AT_US), work)}, work)
    log, cpu = results["whole"]
    whole_figures(work, log)
    print(f"cpu_whole_s = {cpu:.1f}")


def main():
    work = os.environ["SIGNOFF_DIR"]
    if sys.argv[1:] == ["--whole"]:
        whole(work)
    elif sys.argv[1:]:
        sys.exit("usage: conversion.py [--whole]")
    else:
        halves(work)


if __name__ == "__main__":
    main()
