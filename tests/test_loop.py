import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import loop  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


def waveform(bits, vbe=0.6, dvbe=0.04, swap_every_cycle=True, vref=1.2, phase2_dip=0.0, dip_length=0.2e-6):
    """Samples every 10 ns: CLK rises at 10.5 us, reset falls 30 ns later, then one bit per 1 us cycle."""
    times, rows = [], []
    start = 10.53e-6
    total = start + (len(bits) + 2) * 1e-6
    step = 10e-9
    count = int(total / step)
    for index in range(count + 1):
        time = index * step
        reset = VDD if time < start else 0.0
        cycle = int((time - start) // 1e-6) if time >= start else -1
        bs = VDD if 0 <= cycle < len(bits) and bits[cycle] else 0.0
        a_low = (cycle % 2 == 0) if swap_every_cycle else True
        ea, eb = (vbe, vbe + dvbe) if a_low else (vbe + dvbe, vbe)
        # a capacitor joining the low emitter early in phase 2 pulls it down for a while
        in_phase2 = cycle >= 0 and 0.0 <= (time - start) % 1e-6 - 0.47e-6 < dip_length
        in_phase2 = in_phase2 and bs > 0
        if in_phase2:
            ea, eb = (ea - phase2_dip, eb) if a_low else (ea, eb - phase2_dip)
        # PH2 rises 40 ns into the second half of a CLK period and falls 8 ns after the next CLK rise
        clock_phase = (time - 0.5e-6) % 1e-6
        ph2 = VDD if clock_phase >= 0.54e-6 or clock_phase < 0.008e-6 else 0.0
        times.append(time)
        rows.append([bs, reset, vref, 0.0, ea, eb, 0.0, ph2])
    return times, rows


def test_ones_counted_over_128_cycles():
    bits = [1, 0] * 64 + [1] * 10
    times, rows = waveform(bits)
    ones, ratio = loop.bitstream_figures(times, rows, 0, 32, VDD)
    assert ones == 64
    assert ratio == pytest.approx(14.4 * 0.04 / (0.6 + 14.4 * 0.04))


def test_emitters_are_read_in_phase_1():
    bits = [1, 0] * 65
    clean = loop.bitstream_figures(*waveform(bits), 0, 32, VDD)
    dipped = loop.bitstream_figures(*waveform(bits, phase2_dip=0.2), 0, 32, VDD)
    assert dipped[1] == pytest.approx(clean[1])


def test_trim_modes_use_reference():
    times, rows = waveform([0] * 130)
    _, ratio_v = loop.bitstream_figures(times, rows, 1, 32, VDD)
    _, ratio_t = loop.bitstream_figures(times, rows, 2, 32, VDD)
    assert ratio_v == pytest.approx(0.6 / 1.2)
    assert ratio_t == pytest.approx(14.4 * 0.04 / 1.2)


def test_code_changes_alpha():
    times, rows = waveform([0] * 130)
    _, low = loop.bitstream_figures(times, rows, 2, 24, VDD)
    _, high = loop.bitstream_figures(times, rows, 2, 40, VDD)
    assert high / low == pytest.approx(measure.capacitor_alpha(40) / measure.capacitor_alpha(24))


def test_reset_never_released_fails():
    times, rows = waveform([0] * 130)
    rows = [[r[0], VDD] + r[2:] for r in rows]
    with pytest.raises(measure.MeasureError):
        loop.bitstream_figures(times, rows, 0, 32, VDD)


def test_short_run_fails():
    times, rows = waveform([0] * 20)
    with pytest.raises(measure.MeasureError):
        loop.bitstream_figures(times, rows, 0, 32, VDD)


def test_load_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 3.0 1e-6 4.0\n")
    times, rows = loop.load(str(path))
    assert times == [0.0, 1e-6]
    assert rows == [[1.0, 2.0], [3.0, 4.0]]


def test_load_empty_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        loop.load(str(path))


def test_settling_reads_end_of_phase_2_of_vbe_packets():
    bits = [1, 0] * 65
    assert loop.settling_error(*waveform(bits, phase2_dip=0.2), VDD) == pytest.approx(0.0)
    late = loop.settling_error(*waveform(bits, phase2_dip=0.2, dip_length=0.6e-6), VDD)
    assert late == pytest.approx(-0.2)


def test_settling_ignores_delta_vbe_packets():
    times, rows = waveform([0] * 130, phase2_dip=0.2, dip_length=0.6e-6)
    with pytest.raises(measure.MeasureError):
        loop.settling_error(times, rows, VDD)


def test_settling_without_ph2_fails():
    times, rows = waveform([1] * 130)
    rows = [r[:7] + [0.0] for r in rows]
    with pytest.raises(measure.MeasureError):
        loop.settling_error(times, rows, VDD)
