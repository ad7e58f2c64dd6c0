import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import conversion  # noqa: E402
import post  # noqa: E402


def half_data(path, stop_us, vbe=0.63, dvbe=0.042, vdd=1.8):
    """wrdata columns RESET, EA, EB, BASE every 0.1 us; one half integrates from 7.543 to 519.543 us."""
    lines = []
    for index in range(int(stop_us * 10) + 1):
        time = index * 1e-7
        reset = 0.0 if 7.543e-6 <= time < 519.543e-6 else vdd
        ea, eb = (vbe, vbe + dvbe) if int((time - 0.5e-6) // 1e-6) % 2 else (vbe + dvbe, vbe)
        lines.append(f"{time:.7e} {reset} {time:.7e} {ea} {time:.7e} {eb} {time:.7e} 0.0")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def pins_log(count, code, done=True):
    lines = [f"count{bit}              =  {1.8 if count >> bit & 1 else 0.0:e}" for bit in range(18)]
    lines += [f"trim{bit}               =  {1.8 if code >> bit & 1 else 0.0:e}" for bit in range(6)]
    lines.append(f"done                =  {1.8 if done else 0.0:e}")
    return "\n".join(lines) + "\n"


STATE = {"pointer_vbe": 2, "pointer_dvbe": 6, "dem_state": 5, "packet": 1}
START = "half_start chop = 1 pointer_vbe = 2 pointer_dvbe = 6 dem_state = 5 packet = 1\n"


def test_halves_join_into_one_conversion(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    first = half_data(tmp_path / "first.data", conversion.FIRST_STOP_US)
    second = half_data(tmp_path / "second.data", conversion.SECOND_STOP_US)
    joined = conversion.frontend(str(tmp_path), first, second)
    times, rows = conversion.loop.load(joined)
    assert times == sorted(times)
    cycles, vbe, dvbe = post.sampled_frontend(times, rows, 1.8)
    assert cycles == conversion.CYCLES
    assert dvbe == pytest.approx(0.042)


def test_first_half_end_is_read():
    log = "half_end chop = 0 ones = 251 decision = 1 pointer_vbe = 2 pointer_dvbe = 6 dem_state = 5 packet = 1\n"
    assert conversion.half_end(log, "first_half", 0) == (251, 1, STATE)


def test_first_half_must_end_once():
    with pytest.raises(SystemExit):
        conversion.half_end("", "first_half", 0)


def test_second_half_count_from_its_pins():
    log = START + "half_end chop = 1 ones = 250 decision = 0 pointer_vbe = 0 pointer_dvbe = 0 dem_state = 0 packet = 0\n"
    assert conversion.second_half_count(log + pins_log(500, 31), "second_half", STATE) == (250, 0, 31)


def test_second_half_pins_must_agree_with_the_sequencer():
    log = START + "half_end chop = 1 ones = 250 decision = 0 pointer_vbe = 0 pointer_dvbe = 0 dem_state = 0 packet = 0\n"
    with pytest.raises(SystemExit):
        conversion.second_half_count(log + pins_log(501, 31), "second_half", STATE)


def test_second_half_must_start_in_its_state():
    log = START + "half_end chop = 1 ones = 250 decision = 0 pointer_vbe = 0 pointer_dvbe = 0 dem_state = 0 packet = 0\n"
    with pytest.raises(SystemExit):
        conversion.second_half_count(log + pins_log(500, 31), "second_half", dict(STATE, packet=0))


def test_expected_state_is_complete():
    assert sorted(conversion.expected_state()) == sorted(conversion.STATE)


def test_threshold_counts_only_decisions_beyond_the_margin():
    found = [(0.0, -0.020, 0, 0), (1.0, -0.002, 0, 0), (2.0, 0.0155, 1, 0), (3.0, 0.0160, 0, 0),
             (4.0, 0.030, 1, 0), (5.0, 0.027, 0, 0), (6.0, 0.500, 0, 1)]
    level, wrong, judged = conversion.threshold(found)
    assert judged == 6
    assert wrong == [(0.027, 0)]
    assert 0.015 <= level <= 0.017


FIRST_END = "half_end chop = 0 ones = 251 decision = 1 pointer_vbe = 2 pointer_dvbe = 6 dem_state = 5 packet = 1\n"
SECOND_END = "half_end chop = 1 ones = 501 decision = 0 pointer_vbe = 0 pointer_dvbe = 0 dem_state = 0 packet = 0\n"


def test_whole_count_takes_the_running_ones_and_both_residues():
    # the second end's ones count the whole conversion, as in the sweep run at slow, 0 C (COUNT 914 on the pins)
    assert conversion.whole_count(FIRST_END + SECOND_END + pins_log(1003, 31)) == (1003, 31)


def test_whole_count_needs_both_halves_in_order():
    with pytest.raises(SystemExit):
        conversion.whole_count(SECOND_END + FIRST_END + pins_log(1003, 31))
    with pytest.raises(SystemExit):
        conversion.whole_count(FIRST_END + pins_log(503, 31))


def test_whole_count_pins_must_agree():
    with pytest.raises(SystemExit):
        conversion.whole_count(FIRST_END + SECOND_END + pins_log(1002, 31))


def test_whole_deck_reads_pins_after_the_second_half(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = conversion.deck("whole", conversion.WHOLE_STOP_US, "whole.data",
                           pins_at_us=conversion.HALF_US + conversion.COUNT_AT_US)
    assert f"tran 50n {conversion.WHOLE_STOP_US}u" in text
    assert "+second_half" not in text
    assert text.count(f"at = {conversion.HALF_US + conversion.COUNT_AT_US}u") == len(conversion.PINS)
