import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import ideal_loop  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402
import model_sim  # noqa: E402

VBE = 0.65
DVBE = 0.04
VREF = 1.2


def ideal_parameters(offset=0.0, gain=1e4, couplings=None):
    """A front end with the same VBE and delta-VBE at every temperature and in every state.

    couplings maps (bottom, top) to its value in C_V units; the rest are 0.
    """
    frontend = {}
    for temp in model_blocks.FRONTEND_TEMPS:
        for state in range(12):
            low, high = VBE, VBE + DVBE
            frontend[(temp, state)] = (low, high, 0.0) if state < 6 else (high, low, 0.0)
    sampler = {f"alpha_{code}": measure.capacitor_alpha(code) for code in range(64)}
    sampler.update({"c_r": 1.0, "c_int": 10.0, "c_hold": 10.0})
    sampler.update({model_blocks.coupling_name(*pair): (couplings or {}).get(pair, 0.0)
                    for pair in model_blocks.COUPLINGS})
    return model_blocks.parameter_text(frontend, sampler, {"gain": gain, "offset": offset}, 0.0, VREF)


@pytest.fixture(scope="module")
def binary(tmp_path_factory, verilator_objects):
    return model_sim.build(str(tmp_path_factory.mktemp("model")), objects=verilator_objects)


def model_with(binary, tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    return model_sim.Model(binary, str(path), str(tmp_path))


# STEP SEARCH
def staircase(edges):
    return lambda temps: [sum(1 for edge in edges if temp >= edge) for temp in temps]


def test_transitions_of_a_known_staircase():
    edges = [0.13, 0.33, 0.83, 1.03, 1.23]
    found, = model_sim.find_transitions(staircase(edges), [(0.0, 1.5)], 0.1, 1e-4)
    assert [round(t, 3) for t, _, _ in found] == edges
    assert model_sim.widest_step(found) == pytest.approx(0.5, abs=2e-4)


def test_transitions_in_several_windows_at_once():
    edges = [0.5, 1.0, 7.0, 7.25, 7.5]
    low, high = model_sim.find_transitions(staircase(edges), [(0.0, 2.0), (6.0, 8.0)], 0.2, 1e-4)
    assert model_sim.widest_step(low) == pytest.approx(0.5, abs=2e-4)
    assert model_sim.widest_step(high) == pytest.approx(0.25, abs=2e-4)


def test_a_window_with_one_change_has_no_step():
    found, = model_sim.find_transitions(staircase([0.4]), [(0.0, 1.0)], 0.1, 1e-3)
    assert model_sim.widest_step(found) is None


def test_widest_coarse_interval_picks_the_flattest():
    temps = [0.0, 1.0, 2.0, 3.0, 4.0]
    window = model_sim.widest_coarse_interval(temps, [0, 12, 24, 30, 42], 1.0)
    assert window == (2.0, 3.0)
    assert model_sim.widest_coarse_interval(temps, [0, 2, 14, 26, 38], 2.0) == (0.0, 2.0)


# WORST PICK
def test_worst_signed_in_both_orders():
    assert model_sim.worst_signed([1.0, -2.0]) == -2.0
    assert model_sim.worst_signed([-2.0, 1.0]) == -2.0
    assert model_sim.worst_signed([-1, 3, 2]) == 3


def test_worst_signed_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        model_sim.worst_signed([])


# FRONT END AND PARAMETER FILES
def test_lagrange_is_exact_on_a_cubic():
    xs = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0]
    cubic = [2 + 0.1 * x - 0.003 * x * x + 1e-5 * x ** 3 for x in xs]
    assert model_sim.lagrange(xs, cubic, 27.0) == pytest.approx(2 + 2.7 - 2.187 + 0.19683, abs=1e-12)


def frontend_lines(temps, vbe=lambda t: 0.7 - 2e-3 * t, dvbe=lambda t: 1.4e-4 * (t + 273.15)):
    lines = []
    for temp in temps:
        for state in range(12):
            low, high = vbe(temp), vbe(temp) + dvbe(temp)
            ea, eb = (low, high) if state < 6 else (high, low)
            lines.append(f"frontend {temp:g} {state} {int(ea * 1e3)} {(ea * 1e3 % 1) * 1e3:.4f} "
                         f"{int(eb * 1e3)} {(eb * 1e3 % 1) * 1e3:.4f} 0 0")
    return lines


def test_parse_frontend_needs_every_state():
    lines = frontend_lines([0.0, 10.0, 20.0])
    table, fallbacks = model_blocks.parse_frontend("\n".join(lines), [0.0, 10.0, 20.0])
    assert not fallbacks
    assert table[(10.0, 3)] == pytest.approx((0.68, 0.68 + 1.4e-4 * 283.15, 0.0), abs=1e-9)
    assert table[(10.0, 9)][0] > table[(10.0, 9)][1]
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_frontend("\n".join(lines[:-1]), [0.0, 10.0, 20.0])
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_frontend("\n".join(lines + ["frontend 0 3 650 0 690"]), [0.0, 10.0, 20.0])


def test_parse_frontend_rejects_a_false_operating_point():
    # a bias settled at a lower current at 10 C: VBE 0.52 V and delta-VBE 20 % short
    def vbe(temp):
        return 0.52 if temp == 10.0 else 0.7 - 2e-3 * temp

    def dvbe(temp):
        return 1.4e-4 * (temp + 273.15) * (0.8 if temp == 10.0 else 1.0)

    lines = frontend_lines([0.0, 10.0, 20.0], vbe, dvbe)
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_frontend("\n".join(lines), [0.0, 10.0, 20.0])
    lines = frontend_lines([0.0, 10.0, 20.0], vbe)
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_frontend("\n".join(lines), [0.0, 10.0, 20.0])


def with_fallback(lines, temp, note_lines):
    """The notes go before every state line of `temp`, as ngspice prints them before the echo."""
    result = []
    for line in lines:
        if float(line.split()[1]) == temp:
            result += note_lines
        result.append(line)
    return "\n".join(result)


FALLBACK = ["Note: Transient op started", "Note: Transient op finished successfully"]


def test_parse_frontend_keeps_a_settled_fallback():
    temps = [0.0, 10.0, 27.0, 40.0, 55.0]
    text = with_fallback(frontend_lines(temps), 10.0, FALLBACK)
    table, fallbacks = model_blocks.parse_frontend(text, temps)
    assert fallbacks == {(10.0, state) for state in range(12)}


def test_parse_frontend_rejects_an_unsettled_fallback():
    # a 10 us fallback stopped inside the bias start-up: delta-VBE 0.1 % low passes the 2 % check only
    temps = [0.0, 10.0, 27.0, 40.0, 55.0]

    def dvbe(temp):
        return 1.4e-4 * (temp + 273.15) * (0.999 if temp == 10.0 else 1.0)

    lines = frontend_lines(temps, dvbe=dvbe)
    model_blocks.parse_frontend("\n".join(lines), temps)
    with pytest.raises(measure.MeasureError, match="did not settle"):
        model_blocks.parse_frontend(with_fallback(lines, 10.0, FALLBACK), temps)
    with pytest.raises(measure.MeasureError, match="did not finish"):
        model_blocks.parse_frontend(with_fallback(frontend_lines(temps), 10.0, FALLBACK[:1]), temps)


def test_parse_tagged_missing_fails():
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_tagged("ota gain 1000\n", "ota", ["gain", "offset"])
    with pytest.raises(measure.MeasureError):
        model_blocks.parse_tagged("ota gain nan\nota offset 0\n", "ota", ["gain", "offset"])


# MODEL UNDER VERILATOR
def test_model_count_matches_the_ideal_loop(binary, tmp_path):
    model = model_with(binary, tmp_path, ideal_parameters())
    alpha = measure.capacitor_alpha(31)
    mu = measure.mu(VBE, DVBE, alpha)
    fine, fast = model.counts([27.0], True, 31)[0], model.counts([27.0], False, 31)[0]
    assert fine == ideal_loop.count(mu, model_sim.FINE_CYCLES)
    assert fast == ideal_loop.count(mu, model_sim.FAST_CYCLES)
    assert measure.mu_of_count(fine, model_sim.FINE_CYCLES) == pytest.approx(mu, abs=2 / 16384)


def test_model_trim_modes_give_their_ratios(binary, tmp_path):
    model = model_with(binary, tmp_path, ideal_parameters())
    assert abs(model.ones(1, 27.0, 32) - 128 * VBE / VREF) <= 1.5
    assert abs(model.ones(2, 27.0, 32) - 128 * measure.capacitor_alpha(32) * DVBE / VREF) <= 1.5
    # a front end without temperature dependence shows no rise, so the sequencer must fail and keep 32
    trim = model.trim(40.0)
    assert trim["die"] == pytest.approx(67.0, abs=0.01)
    assert len(trim["counts"]) == 6 and trim["counts"][1] == trim["counts"][4]
    assert (trim["code"], trim["fail"]) == (32, True)


# Large enough to move a 128-cycle bitstream by several ones.
COUPLINGS = {("v", "a"): 0.5, ("v", "r"): 0.3, ("a", "v"): 2.0, ("a", "r"): 1.0, ("r", "v"): 0.1,
             ("r", "a"): 0.5}


def test_couplings_follow_the_plates_of_each_mode(binary, tmp_path):
    model = model_with(binary, tmp_path, ideal_parameters(couplings=COUPLINGS))
    alpha = measure.capacitor_alpha(31)
    # conversion: C_V and C_A step onto all three top plates, C_R stays on VREFN
    c_v = 1.0 + COUPLINGS[("v", "a")] + COUPLINGS[("v", "r")]
    c_a = alpha + COUPLINGS[("a", "v")] + COUPLINGS[("a", "r")]
    mu = DVBE * c_a / (VBE * c_v + DVBE * c_a)
    assert model.counts([27.0], True, 31)[0] == ideal_loop.count(mu, model_sim.FINE_CYCLES)
    # trim V: C_A's top plate stays on VCM and its bottom plate open
    ratio = VBE * (1.0 + COUPLINGS[("v", "r")]) / (VREF * (1.0 + COUPLINGS[("r", "v")]))
    ones = model.ones(1, 27.0, 32)
    assert abs(ones - 128 * ratio) <= 1.5 and abs(ones - 128 * VBE / VREF) > 5
    # trim T: C_V sits on BASE, C_R steps onto all three top plates
    alpha = measure.capacitor_alpha(32)
    ratio = DVBE * (alpha + COUPLINGS[("a", "v")] + COUPLINGS[("a", "r")]) / (
        VREF * (1.0 + COUPLINGS[("r", "v")] + COUPLINGS[("r", "a")]))
    ones = model.ones(2, 27.0, 32)
    assert abs(ones - 128 * ratio) <= 1.5 and abs(ones - 128 * alpha * DVBE / VREF) > 5


def test_chopping_removes_an_offset(binary, tmp_path):
    clean = model_with(binary, tmp_path, ideal_parameters()).counts([27.0], True, 31)[0]
    shifted = model_with(binary, tmp_path, ideal_parameters(offset=3e-3)).counts([27.0], True, 31)[0]
    assert abs(shifted - clean) <= 2


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(measure.MeasureError):
        model_sim.Model(binary, str(tmp_path / "none.params"), str(tmp_path))


def test_garbled_parameter_file_fails(binary, tmp_path):
    text = ideal_parameters()
    model = model_with(binary, tmp_path, text.replace("alpha 17 ", "alpha 71 "))
    with pytest.raises(measure.MeasureError):
        model.counts([27.0], True, 31)
    model = model_with(binary, tmp_path, text.replace("ota_gain", "ota_gian"))
    with pytest.raises(measure.MeasureError):
        model.counts([27.0], True, 31)
    model = model_with(binary, tmp_path, "\n".join(text.splitlines()[:100]))
    with pytest.raises(measure.MeasureError):
        model.counts([27.0], True, 31)
