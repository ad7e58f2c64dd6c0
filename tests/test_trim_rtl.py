import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim_reference  # noqa: E402

BUILD = os.path.join(ROOT, "build", "tests", "trim")
SOURCES = ["tests/rtl/trim_tb.sv", "rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv", "rtl/ilotrim_digital.sv"]

# COUNT VALUES: V1a T1 V1b V2a T2 V2b
# dT = 8880 half counts is a 40 C rise; dV2 near 2*dT gives codes near 32.
CASES = {
    "known_code_37": (60004, 40000, 59996, 51065, 48880, 51055),
    "tie_rounds_up": (60000, 40000, 60000, 50394, 49600, 50394),
    "below_tie": (60000, 40000, 60000, 50395, 49600, 50394),
    "rise_at_lower_edge": (60000, 40000, 60000, 52162, 47760, 52162),
    "rise_below_lower_edge": (60000, 40000, 60000, 52162, 47759, 52162),
    "rise_at_upper_edge": (60000, 40000, 60000, 49920, 49980, 49920),
    "rise_above_upper_edge": (60000, 40000, 60000, 49920, 49981, 49920),
    "no_rise": (60000, 40000, 60000, 60000, 40000, 60000),
    "negative_rise": (60000, 48880, 60000, 51060, 40000, 51060),
    "rise_of_20_c": (60000, 40000, 60000, 55560, 44440, 55560),
    "rise_of_60_c": (60000, 40000, 60000, 46680, 53320, 46680),
    "ambient_pair_at_limit": (60010, 40000, 59990, 51060, 48880, 51060),
    "ambient_pair_over_limit": (60011, 40000, 59990, 51060, 48880, 51061),
    "heated_pair_over_limit": (60000, 40000, 60000, 50760, 48880, 51360),
    "code_0": (60000, 40000, 60000, 51475, 48880, 51475),
    "code_below_0": (60000, 40000, 60000, 51485, 48880, 51485),
    "code_63": (60000, 40000, 60000, 50776, 48880, 50776),
    "code_above_63": (60000, 40000, 60000, 50770, 48880, 50770),
    "swapped_v_and_t": (40000, 60004, 40000, 48880, 51065, 48880),
}


@pytest.fixture(scope="module")
def results():
    os.makedirs(BUILD, exist_ok=True)
    subprocess.run(["verilator", "--binary", "--timing", "-j", "4", "--timescale", "1ns/1ps",
                    "-Mdir", os.path.join(BUILD, "obj"), "--top-module", "trim_tb", "-o", "trim_tb"]
                   + [os.path.join(ROOT, s) for s in SOURCES], check=True, capture_output=True)
    case_path = os.path.join(BUILD, "cases.txt")
    with open(case_path, "w") as handle:
        for name, counts in CASES.items():
            handle.write(f"{name} {' '.join(str(c) for c in counts)}\n")
    output = subprocess.run([os.path.join(BUILD, "obj", "trim_tb"), f"+cases={case_path}"], capture_output=True,
                            text=True, check=True, timeout=120).stdout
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
