import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dem_spread  # noqa: E402
import measure  # noqa: E402


def test_spread_is_about_the_mean():
    mean, three_sigma = dem_spread.spread([1.0, 1.2, 1.4])
    assert mean == pytest.approx(1.2)
    assert three_sigma == pytest.approx(0.6)


def test_constant_offset_does_not_count():
    assert dem_spread.spread([5.0, 5.0, 5.0])[1] == 0.0


def test_one_sample_fails():
    with pytest.raises(measure.MeasureError):
        dem_spread.spread([1.0])


def test_reads_post_logs(tmp_path):
    for index, value in enumerate([1.17, 1.18]):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "post.log").write_text(f"ratio_error_pct = {value}\ndvbe_mv = 42.1\n")
    assert dem_spread.read_samples(str(tmp_path)) == [1.17, 1.18]


def test_garbled_post_log_fails(tmp_path):
    folder = tmp_path / "tt_sample_0"
    folder.mkdir()
    (folder / "post.log").write_text("ratio_error_pct = \n")
    with pytest.raises(measure.MeasureError):
        dem_spread.read_samples(str(tmp_path))
