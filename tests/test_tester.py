# ----------------------------------------------------------------------------
# test_tester.py                   known answers for the tester's skew read
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import tester  # noqa: E402


def test_skew_is_half_the_sum_in_both_signs():
    assert tester.skew_read(10.25, -9.75)[0] == pytest.approx(5.0)
    assert tester.skew_read(9.5, -10.5)[0] == pytest.approx(-10.0)
    assert tester.skew_read(10.0, -10.0) == (pytest.approx(0.0), True)


def test_read_outside_three_codes_is_rejected():
    assert tester.skew_read(13.5, -10.0)[1] is False
    assert tester.skew_read(10.0, -6.5)[1] is False
    assert tester.skew_read(12.9, -7.1)[1] is True


def test_mean_code_reads_one_line():
    assert tester.mean_code("mean_code = 9.8125\nmic_rms_mv = 17.0\n") == pytest.approx(9.8125)
    with pytest.raises(tester.TesterError):
        tester.mean_code("mic_rms_mv = 17.0\n")
    with pytest.raises(tester.TesterError):
        tester.mean_code("mean_code = 9.8\nmean_code = 9.9\n")
