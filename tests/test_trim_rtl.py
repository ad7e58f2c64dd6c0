import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_sim  # noqa: E402
import trim_reference  # noqa: E402

SOURCES = ["tests/rtl/trim_tb.sv", "rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv", "rtl/ilotrim_digital.sv"]

CASE_FILE = os.path.join(ROOT, "tests", "cases", "trim_counts.txt")


def read_cases():
    cases = {}
    with open(CASE_FILE) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                cases[words[0]] = tuple(int(word) for word in words[1:])
    return cases


CASES = read_cases()


def verilate(objects, top, sources):
    subprocess.run(["verilator", "--binary", "--timing", "-j", "4", "--timescale", "1ns/1ps", "-Mdir", objects,
                    "--top-module", top, "-o", top] + model_sim.kept_runtime(objects)
                   + [os.path.join(ROOT, s) for s in sources], check=True, capture_output=True)
    return os.path.join(objects, top)


@pytest.fixture(scope="module")
def results(verilator_objects, tmp_path_factory):
    binary = verilate(verilator_objects, "trim_tb", SOURCES)
    case_path = str(tmp_path_factory.mktemp("trim") / "cases.txt")
    with open(case_path, "w") as handle:
        for name, counts in CASES.items():
            handle.write(f"{name} {' '.join(str(c) for c in counts)}\n")
    output = subprocess.run([binary, f"+cases={case_path}"], capture_output=True, text=True, check=True,
                            timeout=120).stdout
    trims = {}
    for match in re.finditer(r"^trim (\S+)(?: \d+){6} code (\d+) fail (\d+)", output, re.M):
        trims[match.group(1)] = (int(match.group(2)), bool(int(match.group(3))))
    return output, trims


def test_bench_checks_pass(results):
    output, _ = results
    assert re.search(r"^failures = 0$", output, re.M), output
    assert re.search(rf"^cases = {len(CASES)}$", output, re.M), output


@pytest.mark.parametrize("name", CASES)
def test_code_matches_reference(results, name):
    _, trims = results
    code, fail, _ = trim_reference.solve(*CASES[name])
    assert trims[name] == (code, fail)


def test_cases_cover_both_outcomes():
    outcomes = {name: trim_reference.solve(*counts)[1] for name, counts in CASES.items()}
    assert not outcomes["rise_at_lower_edge"] and outcomes["rise_below_lower_edge"]
    assert not outcomes["rise_at_upper_edge"] and outcomes["rise_above_upper_edge"]
    assert not outcomes["code_0"] and outcomes["code_below_0"]
    assert not outcomes["code_63"] and outcomes["code_above_63"]
    assert trim_reference.solve(*CASES["tie_rounds_up"])[0] == 33
    assert trim_reference.solve(*CASES["below_tie"])[0] == 32


def test_requests_during_a_trim_are_ignored(results):
    _, trims = results
    assert trims["requests_ignored"] == (32, False)


def test_reset_during_a_trim_turns_the_heater_off(results):
    output, _ = results
    assert re.search(r"^reset_during_trim heat 0 code 32$", output, re.M), output


def test_digital_top_passes_conversions_through_unchanged(verilator_objects):
    binary = verilate(verilator_objects, "passthrough_tb", ["tests/rtl/passthrough_tb.sv"] + SOURCES[1:])
    output = subprocess.run([binary], capture_output=True, text=True, check=True, timeout=60).stdout
    assert re.search(r"^mismatches = 0$", output, re.M), output
    conversions = int(re.search(r"^conversions = (\d+)$", output, re.M).group(1))
    assert conversions >= 50, output
