# ----------------------------------------------------------------------------
# test_records.py                  known answers for the model's long records
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import records  # noqa: E402


def test_points_are_read_with_their_signs():
    text = "point -3 -2.7500 0.2500\npoint 4 4.5000 0.5000\n$finish called\n"
    assert records.points(text) == [(-3, -2.75, 0.25), (4, 4.5, 0.5)]
    with pytest.raises(records.RecordError):
        records.points("nothing here\n")


def test_nonlinearity_known_answer_in_either_order():
    delays = [-2, -1, 0, 1, 2]
    means = [-2.0, -1.0, 0.5, 1.0, 2.0]
    inl, dnl = records.nonlinearity(delays, means)
    assert inl == pytest.approx(0.5)
    assert abs(dnl) == pytest.approx(0.5)
    assert records.nonlinearity(delays[::-1], means[::-1]) == (pytest.approx(inl), pytest.approx(dnl))


def test_gain_error_shows_in_the_inl():
    delays = list(range(-10, 11))
    inl, dnl = records.nonlinearity(delays, [2.0 * delay for delay in delays])
    assert abs(inl) == pytest.approx(10.0)
    assert dnl == pytest.approx(1.0)


def test_transfer_with_a_missing_code_fails():
    with pytest.raises(records.RecordError):
        records.nonlinearity([0, 1, 3], [0.0, 1.0, 3.0])
