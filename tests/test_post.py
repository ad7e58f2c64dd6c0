import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402
import post  # noqa: E402
import readout_constants  # noqa: E402


def rotation(key, vbe, dvbe):
    lines = []
    for state in range(12):
        vea, veb = (vbe, vbe + dvbe) if state < 6 else (vbe + dvbe, vbe)
        lines.append(f"state {key} {state} {vea} {veb}")
    return "\n".join(lines)


CORE_NETLIST = """.subckt core VDD VSS PBIAS PCASC TOA0 TOB0 EA EB BASE
""" + "".join(f"""xu{unit} D{unit} PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8
xc{unit} S{unit} PCASC D{unit} VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xsa{unit} EA TOA{unit} S{unit} VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X{unit + 40} S{unit} TOB{unit} EB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
""" for unit in range(6)) + """xdummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8
.ends
"""


def headroom_table(unit=0.2, cascode=0.3, drop=0.05):
    """A 'show m' table of the core in three-column blocks, unit 0 on PNP A and the rest on PNP B."""
    devices = []
    for index in range(6):
        devices.append((f"m.xcore.xu{index}.msky130_f", 1e-6, unit + 0.3, 0.3))
        devices.append((f"m.xcore.xc{index}.msky130_f", 1e-6, cascode + 0.2, 0.2))
        on_a = index == 0
        devices.append((f"m.xcore.xsa{index}.msky130", 1e-6 if on_a else 1e-20, drop if on_a else 0.04, 0.15))
        devices.append((f"m.xcore.x{index + 40}.msky130_f", 1e-20 if on_a else 1e-6, 0.04 if on_a else drop, 0.15))
    devices.append(("m.xbias.xcore.xunit1.ms", 1e-6, 0.1, 0.3))
    lines = ["headroom 27 0"]
    for start in range(0, len(devices), 3):
        block = devices[start:start + 3]
        lines.append("     device " + " ".join(name for name, *_ in block))
        for column, parameter in enumerate(("id", "vds", "vdsat"), start=1):
            lines.append(f"{parameter:>11} " + " ".join(str(values[column]) for values in block))
    return "\n".join(lines)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(CORE_NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def set_temp(temp):
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    set_temp(27)
    return set_temp


def test_core_alpha_and_leakage(corner):
    log = "\n".join([rotation(27, 0.65, 0.0420), headroom_table(), rotation(67, 0.57, 0.0476),
                     "leak_free_v = 0.4", "leak_forced_a = 1e-6"])
    figures = post.core(log)
    assert figures["alpha_chord"] == pytest.approx(0.08 / 0.0056)
    thermal = measure.BOLTZMANN_OVER_Q * 300.15
    assert figures["leak_na"] == pytest.approx(1e3 * math.exp(-0.1 / thermal))


def test_core_without_67_fails(corner):
    with pytest.raises(measure.MeasureError):
        post.core(rotation(27, 0.65, 0.042) + "\nleak_free_v = 0.4\nleak_forced_a = 1e-6")


def test_core_headroom(corner):
    log = "\n".join([rotation(27, 0.65, 0.0420), headroom_table(0.12, 0.25, 0.07), rotation(67, 0.57, 0.0476),
                     headroom_table(0.2, 0.15, 0.02), "leak_free_v = 0.4", "leak_forced_a = 1e-6"])
    figures = post.core(log)
    assert figures["unit_margin_v"] == pytest.approx(0.12)
    assert figures["cascode_margin_v"] == pytest.approx(0.15)
    assert figures["switch_margin_v"] == pytest.approx(0.08)
    assert figures["switch_drop_v"] == pytest.approx(0.07)


def test_core_headroom_needs_every_device(corner):
    table = headroom_table().replace("m.xcore.xc5.msky130_f", "m.xcore.xq5.msky130_f")
    log = "\n".join([rotation(27, 0.65, 0.0420), table, rotation(67, 0.57, 0.0476),
                     "leak_free_v = 0.4", "leak_forced_a = 1e-6"])
    with pytest.raises(measure.MeasureError, match="lacks some of the core"):
        post.core(log)


def test_core_without_headroom_fails(corner):
    log = "\n".join([rotation(27, 0.65, 0.0420), rotation(67, 0.57, 0.0476),
                     "leak_free_v = 0.4", "leak_forced_a = 1e-6"])
    with pytest.raises(measure.MeasureError, match="no headroom table"):
        post.core(log)


FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


def core_log(dvbe_at_10=1.0):
    temps = [0, 10, 27, 40, 67]
    parts = []
    for temp in temps:
        text = rotation(temp, 0.7 - 2e-3 * temp, 1.4e-4 * (temp + 273.15) * (dvbe_at_10 if temp == 10 else 1.0))
        parts.append("\n".join(FALLBACK + line for line in text.splitlines()) if temp == 10 else text)
    return "\n".join(parts + [headroom_table(), "leak_free_v = 0.4", "leak_forced_a = 1e-6"])


def test_core_keeps_a_settled_fallback(corner):
    assert post.core(core_log())["op_fallbacks"] == 12


def test_core_rejects_an_unsettled_fallback(corner):
    with pytest.raises(measure.MeasureError, match="did not settle"):
        post.core(core_log(0.999))


def test_dem_fails_on_a_fallback(corner):
    with pytest.raises(measure.MeasureError, match="one temperature"):
        post.dem(FALLBACK + rotation(27, 0.65, 0.042))


def test_noise_fails_on_a_fallback(corner):
    log = FALLBACK + "\n".join(f"{name} = 1e-6" for name in ["vbe_noise_v", "dvbe_noise_v", "transfer_noise_v"])
    log += "\nc_v_f = 1e-13\nc_r_f = 1e-13"
    with pytest.raises(measure.MeasureError, match="fell back"):
        post.noise(log + "\nvbe_v = 0.65\ndvbe_v = 0.042")


def test_dem_ratio_error_against_corner_temperature(corner):
    corner(110)
    ideal = measure.ideal_dvbe(110)
    assert post.dem(rotation(0, 0.5, ideal * 1.002))["ratio_error_pct"] == pytest.approx(0.2)


def test_supply_shift_takes_magnitude(corner):
    low = rotation(1.62, 0.6300, 0.0420)
    high = rotation(1.98, 0.6301, 0.0420)
    forward = post.supply(low + "\n" + high)
    backward = post.supply(high + "\n" + low)
    assert forward["shift_c"] == pytest.approx(backward["shift_c"])
    assert forward["shift_c"] > 0
    assert forward["reading_high_c"] < forward["reading_low_c"]


def test_supply_needs_two_supplies(corner):
    with pytest.raises(measure.MeasureError):
        post.supply(rotation(1.62, 0.63, 0.042))


def conversion_data(path, cycles, vbe=0.63, dvbe=0.042, idle=3, vdd=1.8):
    """wrdata columns RESET, EA, EB, BASE every 0.1 us; idle cycles in reset on each side, A low then B."""
    lines = []
    total = idle + cycles + idle
    for index in range(int((0.5 + total) * 10) + 1):
        time = index * 1e-7
        cycle = int((time - 0.5e-6) // 1e-6) if time >= 0.5e-6 else -1
        reset = 0.0 if idle <= cycle < idle + cycles else vdd
        ea, eb = (vbe, vbe + dvbe) if cycle % 2 == 0 else (vbe + dvbe, vbe)
        lines.append(f"{time:.4e} {reset} {time:.4e} {ea} {time:.4e} {eb} {time:.4e} 0.0")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_conversion_reading_and_residue(corner, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code = readout_constants.TYPICAL_CODE
    data = conversion_data(tmp_path / "frontend.data", 1024)
    ratio = measure.mu(0.63, 0.042, measure.capacitor_alpha(code))
    count = round(2048 * ratio) + 3
    expected = measure.temperature(count, 1024, code, readout_constants.CONSTANTS)
    corner(expected - 0.5)
    figures = post.conversion(f"count = {count}\ncycles = 1024\ncode = {code}\ndone = 1\n", data)
    assert figures["reading_c"] == pytest.approx(expected)
    assert figures["error_c"] == pytest.approx(0.5)
    assert figures["predicted_ratio"] == pytest.approx(ratio)
    assert figures["residue_half_counts"] == pytest.approx(2048 * ((count - 2) / 2046 - ratio))
    assert figures["count_residue_half_counts"] == pytest.approx(count - 2048 * ratio)
    assert figures["dvbe_mv"] == pytest.approx(42.0)


def test_conversion_cycle_count_must_match(corner, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    data = conversion_data(tmp_path / "frontend.data", 1000)
    with pytest.raises(measure.MeasureError):
        post.conversion("count = 1000\ncycles = 1024\ncode = 31\ndone = 1\n", data)


def test_conversion_without_data_fails(corner, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        post.conversion("count = 1000\ncycles = 1024\ncode = 31\ndone = 1\n", str(tmp_path / "none.data"))


def test_conversion_not_done_fails(corner):
    with pytest.raises(measure.MeasureError):
        post.conversion("count = 1024\ncycles = 1024\ncode = 31\ndone = 0\n")


def test_noise_scales_with_transfer_noise(corner):
    base = "vbe_noise_v = 1e-4\ndvbe_noise_v = 1e-4\nvbe_v = 0.63\ndvbe_v = 0.042\nc_v_f = 1e-13\nc_r_f = 1e-13\n"
    quiet = post.noise(base + "transfer_noise_v = 0\n")["fine_rms_c"]
    loud = post.noise(base + "transfer_noise_v = 1e-3\n")["fine_rms_c"]
    assert loud > 2 * quiet > 0


def test_noise_terms_in_volts_on_c_v(corner):
    corner(27)
    alpha = measure.capacitor_alpha(readout_constants.TYPICAL_CODE)
    log = ("vbe_noise_v = 0\ndvbe_noise_v = 0\nvbe_v = 0.63\ndvbe_v = 0.042\nc_v_f = 1e-13\nc_r_f = 1.2e-13\n"
           "transfer_noise_v = 1e-4\n")
    figures = post.noise(log)
    kt = 1.380649e-23 * 300.15
    switched = 1 + alpha + 1.2
    assert figures["sampling_noise_mv"] == pytest.approx(1e3 * math.sqrt(kt * switched / 1e-13))
    assert figures["transfer_noise_mv"] == pytest.approx(0.1 * switched)


def test_noise_missing_figure_fails(corner):
    with pytest.raises(measure.MeasureError):
        post.noise("vbe_noise_v = 1e-4\n")
