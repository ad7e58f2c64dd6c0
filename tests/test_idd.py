import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import idd  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.53e-06   1.89e-07   9.74e-10   3.72e-06  80.3%
Combinational          4.97e-07   4.13e-07   7.44e-10   9.11e-07  19.7%
----------------------------------------------------------------
Total                  4.02e-06   6.02e-07   1.72e-09   4.63e-06 100.0%
"""


def test_total_power_reads_the_total_row():
    assert idd.total_power(REPORT) == pytest.approx(4.63e-6)


def test_missing_total_fails():
    with pytest.raises(ValueError):
        idd.total_power(REPORT.replace("Total ", "Sum "))


def test_columns_that_do_not_add_up_fail():
    with pytest.raises(ValueError):
        idd.total_power(REPORT.replace("4.63e-06 100.0%", "9.63e-06 100.0%"))
