#!/usr/bin/env python3
"""Self-checking logic bench of ilotrim_digital; prints every miss and `failures = N`.

Two testbenches run under Verilator. tests/rtl/logic_bench_tb.sv drives ilotrim_digital around the
real-number modulator with the typical corner's block parameters (tests/cases/model_tt.params) and the
die's heating model. tests/rtl/trim_tb.sv feeds it a scripted comparator, so that each trim conversion
gives an exact COUNT (the tie, the window edges, the code limits). Every trim code is compared with
scripts/trim_reference.py on the counts that the trim itself produced.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402
import model_sim  # noqa: E402
import trim_reference  # noqa: E402

RTL = ["rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv", "rtl/ilotrim_digital.sv"]
MODEL_BENCH = ["tests/rtl/logic_bench_tb.sv", "model/modulator_model.sv", "model/heater_model.sv"]
SCRIPTED_BENCH = ["tests/rtl/trim_tb.sv"]
PARAMETERS = "tests/cases/model_tt.params"
SCRIPTED_CASES = "tests/cases/trim_counts.txt"
PASSING_TRIMS = ("rise_35", "rise_40", "rise_45")
FAILING_TRIMS = ("no_rise", "negative_rise", "rise_20", "rise_60", "drifting")
FAST_CYCLES = 1026     # two halves of 512 integrating cycles and one reset cycle each
FINE_CYCLES = 8194
TIME_LIMIT = 600       # seconds of a testbench run, far above the few seconds it takes


class BenchError(Exception):
    pass


def run(work, binary, arguments):
    result = subprocess.run([binary] + arguments, cwd=work, capture_output=True, text=True, timeout=TIME_LIMIT)
    name = os.path.basename(binary)
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} stopped with code {result.returncode}")
    return result.stdout


def strip_header(source, target):
    """The committed parameter file starts with comment lines, which the model does not read."""
    with open(source) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    if not lines:
        raise BenchError(f"{source} holds no parameters")
    with open(target, "w") as handle:
        handle.writelines(lines)


def fields(line):
    """`key value key value ...` into a dict of strings."""
    words = line.split()
    values = {}
    for key, value in zip(words[::2], words[1::2]):
        values[key] = value
    return values


def parse_trims(output):
    trims = {}
    pattern = re.compile(r"^trim (\S+) conversions (\d+) counts ((?:-?\d+ ){5}-?\d+) (.*)$", re.M)
    for match in pattern.finditer(output):
        values = {key: int(value) for key, value in fields(match.group(4)).items()}
        values["conversions"] = int(match.group(2))
        values["counts"] = [int(word) for word in match.group(3).split()]
        trims[match.group(1)] = values
    return trims


def named_line(output, name):
    match = re.search(rf"^{name} (.*)$", output, re.M)
    if not match:
        raise BenchError(f"the logic bench printed no '{name}' line")
    return match.group(1)


def check_model_bench(output):
    """Misses of the cases around the model, as (case, reason)."""
    misses = []
    trims = parse_trims(output)
    for name in PASSING_TRIMS + FAILING_TRIMS + ("requests_during_trim", "trim_then_convert"):
        if name not in trims:
            raise BenchError(f"the logic bench printed no trim {name}")

    for name, trim in trims.items():
        code, fail, _ = trim_reference.solve(*trim["counts"])
        if trim["conversions"] != 6:
            misses.append((name, f"{trim['conversions']} conversions, not 6"))
        if trim["done"] != 1:
            misses.append((name, "TRIM_DONE never rose"))
        if (trim["code"], trim["fail"]) != (code, int(fail)):
            misses.append((name, f"code {trim['code']} fail {trim['fail']}, reference code {code} fail {int(fail)}"))
        if trim["heat"] != 0 or trim["busy"] != 0:
            misses.append((name, f"heat_en {trim['heat']} busy {trim['busy']} after the trim"))
        if trim["code_changes"] != 0 or trim["heater_errors"] != 0:
            misses.append((name, f"{trim['code_changes']} conversions off code 32, "
                                 f"{trim['heater_errors']} with the heater in the wrong state"))
        if name in PASSING_TRIMS + ("requests_during_trim", "trim_then_convert") and trim["fail"] != 0:
            misses.append((name, "the trim failed"))
        if name in FAILING_TRIMS and (trim["fail"] != 1 or trim["code"] != 32):
            misses.append((name, f"code {trim['code']} fail {trim['fail']}, must fail at code 32"))

    before = fields(named_line(output, "before_reset"))
    during = {key: int(value) for key, value in fields(named_line(output, "in_reset")).items()}
    after = {key: int(value) for key, value in fields(named_line(output, "after_reset")).items()}
    if before.get("heat") != "1":
        misses.append(("reset_during_trim", "the heater was not on when RST_N fell"))
    if any(during[key] != value for key, value in
           {"heat": 0, "code": 32, "busy": 0, "done": 0, "trim_done": 0, "fail": 0}.items()):
        misses.append(("reset_during_trim", f"in reset: {during}"))
    if after["cycles"] != FAST_CYCLES + 1 or after["code"] != 32:
        misses.append(("reset_during_trim", f"conversion after reset: {after}"))

    for which in ("first", "second", "third"):
        match = re.search(rf"^back_to_back {which} fine (\d) count (\d+) alone (\d+) cycles (\d+) alone (\d+)$",
                          output, re.M)
        if not match:
            raise BenchError(f"the logic bench printed no back_to_back {which} line")
        fine, count, alone, cycles, cycles_alone = (int(x) for x in match.groups())
        expected = (FINE_CYCLES if fine else FAST_CYCLES) + 1
        if count != alone or cycles != cycles_alone or cycles != expected:
            misses.append((f"back_to_back_{which}", f"COUNT {count} in {cycles} cycles, alone {alone} in "
                                                    f"{cycles_alone}, expected {expected} cycles"))

    after_trim = {key: int(value) for key, value in fields(named_line(output, "after_trim")).items()}
    if after_trim["code"] != trims["trim_then_convert"]["code"] or after_trim["count"] != after_trim["alone"] \
            or after_trim["cycles"] != FINE_CYCLES + 1:
        misses.append(("convert_after_trim", f"{after_trim}"))
    return misses


def read_cases(path):
    cases = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 7:
                raise BenchError(f"{path}:{number}: expected a name and six counts")
            cases[words[0]] = [int(word) for word in words[1:]]
    if not cases:
        raise BenchError(f"{path} holds no cases")
    return cases


def check_scripted_bench(output, cases):
    misses = [("scripted", line[5:]) for line in output.splitlines() if line.startswith("MISS ")]
    if not re.search(r"^failures = \d+$", output, re.M):
        raise BenchError("the scripted bench printed no failures line")
    trims = {}
    for match in re.finditer(r"^trim (\S+)((?: -?\d+){6}) code (\d+) fail (\d+)", output, re.M):
        trims[match.group(1)] = [int(word) for word in match.group(2).split()], int(match.group(3)), int(match.group(4))
    for name, counts in cases.items():
        if name not in trims:
            misses.append((name, "the scripted bench did not run it"))
            continue
        ran, code, fail = trims[name]
        reference, reference_fail, _ = trim_reference.solve(*counts)
        if ran != counts or (code, fail) != (reference, int(reference_fail)):
            misses.append((name, f"code {code} fail {fail}, reference code {reference} fail {int(reference_fail)}"))
    return misses


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl_bench")
    os.makedirs(work, exist_ok=True)
    parameters = os.path.join(work, "model_tt.params")
    strip_header(os.path.join(ROOT, PARAMETERS), parameters)
    cases = read_cases(os.path.join(ROOT, SCRIPTED_CASES))
    case_path = os.path.join(work, "trim_counts.txt")
    with open(case_path, "w") as handle:
        handle.writelines(f"{name} {' '.join(str(count) for count in counts)}\n" for name, counts in cases.items())

    objects = os.path.join(work, "obj")
    shutil.rmtree(objects, ignore_errors=True)
    model_bench = model_sim.build(work, "logic_bench_tb", MODEL_BENCH + RTL, objects)
    scripted_bench = model_sim.build(work, "trim_tb", SCRIPTED_BENCH + RTL, objects)
    model_output = run(work, model_bench, [f"+params={parameters}"])
    scripted_output = run(work, scripted_bench, [f"+cases={case_path}"])
    if not re.search(r"^end$", model_output, re.M):
        raise BenchError("the logic bench around the model did not reach its end")

    misses = check_model_bench(model_output) + check_scripted_bench(scripted_output, cases)
    for case, reason in misses:
        print(f"miss {case}: {reason}")
    print(f"model_cases_trims = {len(parse_trims(model_output))}")
    print(f"scripted_cases = {len(cases)}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"rtl: {error}")
