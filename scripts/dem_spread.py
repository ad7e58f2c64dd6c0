#!/usr/bin/env python3
"""Spread of the dem bench's ratio error over a signoff mismatch run: 3 sigma about the mean of the samples.

usage: dem_spread.py RUN_DIR LIMIT_PCT SAMPLES   (RUN_DIR holds tt_sample_*/post.log)
Exits non-zero when the spread exceeds the limit or any sample is missing or unreadable.
"""

import glob
import math
import os
import sys

import measure


def spread(values):
    if len(values) < 2:
        raise measure.MeasureError("need at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, 3 * sigma


def read_samples(run_dir):
    values = []
    for path in sorted(glob.glob(os.path.join(run_dir, "tt_sample_*", "post.log"))):
        with open(path) as handle:
            figures = measure.parse_figures(handle.read(), ["ratio_error_pct"])
        values.append(figures["ratio_error_pct"])
    return values


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    limit, expected = float(argv[2]), int(argv[3])
    values = read_samples(argv[1])
    if len(values) != expected:
        sys.exit(f"dem spread: {len(values)} samples found, {expected} expected")
    mean, three_sigma = spread(values)
    print(f"dem_mean_pct = {mean:.5f}")
    print(f"dem_3sigma_pct = {three_sigma:.5f}")
    if three_sigma > limit:
        sys.exit(f"dem spread: 3 sigma {three_sigma:.4f} % over {limit} %")


if __name__ == "__main__":
    main(sys.argv)
