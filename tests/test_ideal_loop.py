import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import ideal_loop  # noqa: E402
import measure  # noqa: E402


def grid(low, high, points=400):
    return [low + (high - low) * (i + 0.5) / points for i in range(points)]


def test_mirrored_halves_give_even_counts():
    for mu in grid(0.40, 0.60, 50):
        assert ideal_loop.count(mu, 1024) % 2 == 0


def test_count_carries_the_bias_that_the_readout_removes():
    residues = [ideal_loop.count(mu, 1024) - 2048 * mu for mu in grid(0.45, 0.50)]
    assert sum(residues) / len(residues) == pytest.approx(2 * (1 - 0.475), abs=0.1)
    assert min(residues) >= 0.0
    assert max(residues) < 2.2
    corrected = [2048 * (measure.mu_of_count(ideal_loop.count(mu, 1024), 1024) - mu) for mu in grid(0.45, 0.50)]
    assert abs(sum(corrected) / len(corrected)) < 0.1
    assert max(abs(x) for x in corrected) < 1.15


def test_constant_offset_is_chopped():
    # 3 mV at the summing node on 15.4 units, against about 1.2 V of full scale
    offset = 15.4 * 3e-3 / 1.2
    corrected = [2048 * (measure.mu_of_count(ideal_loop.count(mu, 1024, offset), 1024) - mu)
                 for mu in grid(0.45, 0.50)]
    assert abs(sum(corrected) / len(corrected)) < 0.1
    assert max(abs(x) for x in corrected) < 1.15


def test_odd_cycles_fail():
    with pytest.raises(ValueError):
        ideal_loop.count(0.5, 1023)
