import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402


def rotation(key, vbe, dvbe, a_offset=0.0):
    """Twelve state lines for a front end with the single-unit emitter at vbe."""
    lines = []
    for state in range(12):
        low, high = vbe, vbe + dvbe
        vea, veb = (low, high) if state < 6 else (high, low)
        lines.append(f"state {key} {state} {vea + a_offset} {veb}")
    return "\n".join(lines)


# FIGURES
def test_parse_figures_reads_numbers():
    figures = measure.parse_figures("noise\ncount = 1024\nerror_c = -1.5e-1\n", ["count"])
    assert figures == {"count": 1024.0, "error_c": -0.15}


def test_parse_figures_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("count = 3\n", ["count", "done"])


def test_parse_figures_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("count = nan\n")


# DEM AVERAGES
def test_frontend_picks_single_unit_emitter():
    front = measure.frontend(measure.parse_states(rotation(27, 0.63, 0.042)))
    vbe, dvbe = front[27.0]
    assert vbe == pytest.approx(0.63)
    assert dvbe == pytest.approx(0.042)


def test_frontend_offset_on_one_pnp_cancels_in_delta():
    # a 1 mV shift of PNP A raises VBE by half of it and leaves the mean delta-VBE alone
    front = measure.frontend(measure.parse_states(rotation(27, 0.63, 0.042, a_offset=0.001)))
    vbe, dvbe = front[27.0]
    assert vbe == pytest.approx(0.6305)
    assert dvbe == pytest.approx(0.042)


def test_frontend_incomplete_rotation_fails():
    text = "\n".join(rotation(27, 0.63, 0.042).splitlines()[:11])
    with pytest.raises(measure.MeasureError):
        measure.frontend(measure.parse_states(text))


def test_frontend_repeated_state_fails():
    text = rotation(27, 0.63, 0.042) + "\nstate 27 3 0.6 0.6"
    with pytest.raises(measure.MeasureError):
        measure.frontend(measure.parse_states(text))


def test_garbled_state_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_states("state 27 3 0.6")


# ALPHA AND CODE
def test_alpha_chord_flat_bandgap():
    # VBE falls 2 mV/K, delta-VBE rises 0.14 mV/K: alpha = 2 / 0.14
    alpha = measure.alpha_chord((0.65, 0.0420), (0.57, 0.0476))
    assert alpha == pytest.approx(0.08 / 0.0056)


def test_alpha_chord_order_of_points_does_not_matter():
    assert measure.alpha_chord((0.57, 0.0476), (0.65, 0.0420)) == pytest.approx(
        measure.alpha_chord((0.65, 0.0420), (0.57, 0.0476)))


def test_trim_code_steps():
    assert measure.trim_code(14.4) == 32
    assert measure.trim_code(14.4 * (1 + 8 / 800)) == 40
    assert measure.trim_code(14.4 * (1 - 8 / 800)) == 24
    assert measure.alpha_of_code(40) == pytest.approx(14.544)
    assert measure.capacitor_alpha(32) == pytest.approx(14.4)


def test_ratio_error_sign():
    ideal = measure.ideal_dvbe(27.0)
    assert measure.ratio_error_pct(ideal * 1.01, 27.0) == pytest.approx(1.0)
    assert measure.ratio_error_pct(ideal * 0.99, 27.0) == pytest.approx(-1.0)


# READOUT
def synthetic_points(alpha):
    points = []
    for temp in (0, 20, 40, 60, 80, 100, 110):
        kelvin = temp + 273.15
        dvbe = measure.ideal_dvbe(temp)
        vbe = 1.2 - alpha * dvbe - 1e-6 * (temp - 50) ** 2
        points.append((temp, vbe, dvbe))
    return points


def test_fit_readout_reproduces_temperature():
    alpha = 14.3
    points = synthetic_points(alpha)
    constants = measure.fit_readout(points, alpha)
    for temp, vbe, dvbe in points:
        value = measure.ALPHA_NOMINAL / alpha * measure.mu(vbe, dvbe, alpha)
        reading = constants["A"] * value + constants["C"] * value * value - constants["B"]
        assert reading == pytest.approx(temp, abs=0.05)
    assert 500 < constants["A"] < 800
    assert 200 < constants["B"] < 350


def test_temperature_from_count_uses_half_counts():
    constants = {"A": 600.0, "C": 0.0, "B": 273.0}
    # mu = 0.5 at code 32 gives mu' = 0.5, so 27 C; COUNT carries one half count of bias there
    assert measure.temperature(1025, 1024, 32, constants) == pytest.approx(27.0)
    # one half count moves the reading by 600 / 2046
    assert measure.temperature(1026, 1024, 32, constants) - 27.0 == pytest.approx(600 / 2046)


def test_mu_of_count_removes_the_ideal_loop_bias():
    # mean of COUNT in an ideal loop: 2 N mu + 2 (1 - mu)
    for mu in (0.3, 0.49, 0.6):
        assert measure.mu_of_count(2048 * mu + 2 * (1 - mu), 1024) == pytest.approx(mu)


def test_temperature_count_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        measure.temperature(5000, 1024, 32, {"A": 600.0, "C": 0.0, "B": 273.0})


def test_bits_value_msb_first():
    assert measure.bits_value([1.8, 0.0, 1.8, 1.8], 0.9) == 0b1011
    with pytest.raises(measure.MeasureError):
        measure.bits_value([1.8, float("nan")], 0.9)


def test_worst_takes_magnitude_in_both_orders():
    assert measure.worst([-3.0, 2.0]) == 3.0
    assert measure.worst([2.0, -3.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
