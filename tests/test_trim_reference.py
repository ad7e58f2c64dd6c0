import os
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim_reference  # noqa: E402
from trim_reference import TrimInputError, solve  # noqa: E402

# V1a T1 V1b V2a T2 V2b in half counts; 222 half counts per kelvin.
KNOWN = (60004, 40000, 59996, 51065, 48880, 51055)


def heated(rise_c, dv2, v_ambient=60000, t_ambient=40000):
    v_heated = (2 * v_ambient - dv2) // 2
    return (v_ambient, t_ambient, v_ambient, v_heated, t_ambient + round(222 * rise_c), 2 * v_ambient - dv2 - v_heated)


def test_known_answer():
    # dT = 8880, dV2 = 120000 - 102120 = 17880; (800*17880 + 8880) / 17760 = 805.905, so code 805 - 768
    assert solve(*KNOWN) == (37, False, 805)


def test_factor_of_two_in_dv_fails():
    # the mean of the V counts in place of their sum halves dV2 and lands far below code 0
    v1a, t1, v1b, v2a, t2, v2b = KNOWN
    code, fail, quotient = solve(v1a // 2, t1, v1b // 2, v2a // 2, t2, v2b // 2)
    assert (code, fail) == (32, True)
    assert quotient == 403


def test_swapped_v_and_t_fails():
    v1a, t1, v1b, v2a, t2, v2b = KNOWN
    assert solve(t1, v1a, t1, t2, v2a, t2)[:2] == (32, True)


def test_tie_rounds_up():
    # dV2 = 19212, dT = 9600: 800*dV2 + dT = 801 * 2 * dT exactly; round() would give 800
    counts = (60000, 40000, 60000, 50394, 49600, 50394)
    assert solve(*counts) == (33, False, 801)
    assert round(400 * 19212 / 9600) == 800


def test_just_below_tie_rounds_down():
    assert solve(60000, 40000, 60000, 50395, 49600, 50394) == (32, False, 800)


def test_no_rise_fails():
    assert solve(60000, 40000, 60000, 60000, 40000, 60000) == (32, True, None)


def test_negative_rise_fails():
    assert solve(60000, 48880, 60000, 51060, 40000, 51060) == (32, True, None)


def test_v_that_rises_fails():
    assert solve(51060, 40000, 51060, 60000, 48880, 60000) == (32, True, None)


@pytest.mark.parametrize("rise_c", [20, 60])
def test_rise_outside_window_fails(rise_c):
    # dV2 chosen for code 32 at that rise, so only the window rejects it
    counts = heated(rise_c, 2 * round(222 * rise_c))
    assert solve(*counts)[:2] == (32, True)


@pytest.mark.parametrize("rise, fails", [(7759, True), (7760, False), (9980, False), (9981, True)])
def test_rise_window_edges(rise, fails):
    counts = (60000, 40000, 60000, 60000 - rise, 40000 + rise, 60000 - rise)
    dv2 = 120000 - counts[3] - counts[5]
    assert dv2 == 2 * rise
    assert solve(*counts)[1] is fails


@pytest.mark.parametrize("ambient, heated_pair, fails", [
    ((60010, 59990), (51060, 51060), False),
    ((60011, 59990), (51060, 51061), True),
    ((60000, 60000), (51050, 51070), False),
    ((60000, 60000), (51071, 51050), True),
    ((60000, 60000), (51050, 51071), True),
])
def test_drifting_v_pair(ambient, heated_pair, fails):
    counts = (ambient[0], 40000, ambient[1], heated_pair[0], 48880, heated_pair[1])
    assert solve(*counts)[1] is fails


def test_heated_pair_of_a_drifting_die_fails():
    # a 1 s heating constant leaves the heated V counts about 300 ones apart
    assert solve(60000, 40000, 60000, 50760, 48880, 51360)[:2] == (32, True)


@pytest.mark.parametrize("dv2, code, fails", [(17030, 32, True), (17050, 0, False), (18448, 63, False),
                                              (18460, 32, True)])
def test_code_range_edges(dv2, code, fails):
    counts = (60000, 40000, 60000, (120000 - dv2) // 2, 48880, 120000 - dv2 - (120000 - dv2) // 2)
    assert solve(*counts)[:2] == (code, fails)


@pytest.mark.parametrize("counts", [
    (60000, 40000, 60000, 51060, 48880),
    (60000, 40000, 60000, 51060, 48880, None),
    (60000, 40000, 60000, 51060, 48880, "51060"),
    (60000, 40000, 60000, 51060, 48880, 51060.0),
    (60000, 40000, 60000, 51060, 48880, -1),
    (60000, 40000, 60000, 51060, 48880, 131073),
])
def test_missing_or_garbled_counts_raise(counts):
    with pytest.raises((TrimInputError, TypeError)):
        solve(*counts)


def command(*words):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_reference.py"), *words],
                          capture_output=True, text=True)


def test_command_prints_code():
    result = command(*(str(c) for c in KNOWN))
    assert result.returncode == 0
    assert "code = 37\n" in result.stdout
    assert "trim_fail = 0\n" in result.stdout


@pytest.mark.parametrize("words", [[], ["60000"] * 5, ["60000"] * 7, ["60000"] * 5 + ["6e4"], ["60000"] * 5 + ["x"]])
def test_command_rejects_bad_input(words):
    result = command(*words)
    assert result.returncode != 0
    assert "code =" not in result.stdout
