# ----------------------------------------------------------------------------
# test_model_bench.py              known answers for the model bench readings
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import model_bench  # noqa: E402


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def preamp(frequency, gain=10.0, highpass=0.5, lowpass=80e3, invert=True):
    """First-order high-pass and low-pass response, inverting by default."""
    s = 2j * math.pi * frequency
    response = gain * (s / (s + 2 * math.pi * highpass)) * (1 / (1 + s / (2 * math.pi * lowpass)))
    return -response if invert else response


def sweep():
    return numpy.logspace(-4, 6, 501)


def write_ac(path, frequency, response_a, response_b):
    with open(path, "w") as handle:
        handle.write("frequency ha ha hb hb\n")
        numpy.savetxt(handle, numpy.column_stack([frequency, response_a.real, response_a.imag,
                                                  response_b.real, response_b.imag]))
    return str(path)


# ----------------------------------------------------------------------------
# AC readings
# ----------------------------------------------------------------------------

def test_response_figures_known_preamp():
    frequency = sweep()
    figures = model_bench.response_figures(frequency, preamp(frequency))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["highpass_hz"] == pytest.approx(0.5, rel=0.02)
    assert figures["lowpass_hz"] == pytest.approx(80e3, rel=0.02)
    lag = math.atan(150 / 80e3) / (2 * math.pi * 150)
    lead = math.atan(0.5 / 150) / (2 * math.pi * 150)
    assert figures["delay_us"] == pytest.approx((lag - lead) * 1e6, abs=0.02)


def test_phase_corner_of_a_first_order_preamp_is_its_corner():
    frequency = sweep()
    for corner in (0.5, 2.0):
        figures = model_bench.response_figures(frequency, preamp(frequency, highpass=corner, lowpass=80e3))
        assert figures["highpass_phase_hz"] == pytest.approx(corner, rel=0.02)


def test_phase_corner_of_a_loop_with_a_low_pass_lies_under_its_3_db_corner():
    # an integrator of 0.3 Hz closed through a 5 Hz low-pass falls 3 dB near
    # 0.3 Hz, but at 60 Hz leads far less than a first-order high-pass would
    frequency = sweep()
    s = 2j * math.pi * frequency
    loop = 1 / ((s / (2 * math.pi * 0.3)) * (1 + s / (2 * math.pi * 5.0)))
    response = -10 * (1 / (1 + loop)) / (1 + s / (2 * math.pi * 80e3))
    figures = model_bench.response_figures(frequency, response)
    assert 0.15 < figures["highpass_hz"] < 0.6
    assert figures["highpass_phase_hz"] < 0.05 * figures["highpass_hz"]


def test_phase_corner_is_zero_for_a_lagging_band_edge():
    frequency = sweep()
    response = preamp(frequency, highpass=1e-3, lowpass=80e3) * numpy.exp(-2j * math.pi * frequency * 20e-6)
    assert model_bench.response_figures(frequency, response)["highpass_phase_hz"] == 0.0


def test_response_figures_leading_channel_reads_negative():
    # a high-pass corner of 5 Hz leads 150 Hz by about 35 us
    frequency = sweep()
    figures = model_bench.response_figures(frequency, preamp(frequency, highpass=5.0, lowpass=1e5))
    assert figures["delay_us"] == pytest.approx(-33.8, abs=0.5)
    assert figures["highpass_hz"] == pytest.approx(5.0, rel=0.02)


def test_response_figures_pure_delay():
    frequency = sweep()
    response = preamp(frequency, lowpass=1e9) * numpy.exp(-2j * math.pi * frequency * 4e-6)
    response *= 1 / (1 + 1j * frequency / 50e3)
    figures = model_bench.response_figures(frequency, response)
    assert figures["delay_us"] == pytest.approx(4.0 + 1e6 * math.atan(150 / 50e3) / (2 * math.pi * 150)
                                                - 1e6 * math.atan(0.5 / 150) / (2 * math.pi * 150), abs=0.02)


def test_response_figures_refuse_non_inverting_channel():
    frequency = sweep()
    with pytest.raises(model_bench.BenchError, match="does not invert"):
        model_bench.response_figures(frequency, preamp(frequency, invert=False))


def test_response_figures_refuse_missing_corners():
    frequency = numpy.logspace(1, 4, 100)
    with pytest.raises(model_bench.BenchError, match="below"):
        model_bench.response_figures(frequency, preamp(frequency))
    frequency = numpy.logspace(-4, 3, 300)
    with pytest.raises(model_bench.BenchError, match="above"):
        model_bench.response_figures(frequency, preamp(frequency))


def test_response_figures_refuse_short_or_unsorted_sweep():
    with pytest.raises(model_bench.BenchError):
        model_bench.response_figures(numpy.array([1.0, 1e3]), numpy.array([-10.0, -10.0]))
    frequency = sweep()[::-1]
    with pytest.raises(model_bench.BenchError, match="rise"):
        model_bench.response_figures(frequency, preamp(frequency))


def test_ac_table_round_trip(tmp_path):
    frequency = sweep()
    path = write_ac(tmp_path / "model_ac.txt", frequency, preamp(frequency), preamp(frequency, highpass=2.0))
    table = measure.read_table(path)
    figures_a = model_bench.response_figures(table["frequency"], table["ha"])
    figures_b = model_bench.response_figures(table["frequency"], table["hb"])
    assert figures_a["highpass_hz"] == pytest.approx(0.5, rel=0.02)
    assert figures_b["highpass_hz"] == pytest.approx(2.0, rel=0.02)


def test_garbled_ac_table_fails(tmp_path):
    path = tmp_path / "model_ac.txt"
    path.write_text("frequency ha ha hb hb\n1 2 3 4\n5 6 nonsense 8 9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# ----------------------------------------------------------------------------
# Deck logs
# ----------------------------------------------------------------------------

def test_log_figure_read(tmp_path):
    path = tmp_path / "model_noise.log"
    path.write_text("noise_a_uvrms = 1.363914e+01\nnoise_b_uvrms = 1.361977e+01\n")
    assert model_bench.read_log_figure(str(path), "noise_a_uvrms") == pytest.approx(13.63914)
    assert model_bench.read_log_figure(str(path), "noise_b_uvrms") == pytest.approx(13.61977)


@pytest.mark.parametrize("text", ["", "noise_a_uvrms = nan\n", "noise_a_uvrms = 1e1\nnoise_a_uvrms = 2e1\n",
                                  "noise_a_uvrms = twelve\n"])
def test_log_figure_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "model_noise.log"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_log_figure(str(path), "noise_a_uvrms")


def test_log_figure_without_log_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no such log"):
        model_bench.read_log_figure(str(tmp_path / "absent.log"), "noise_a_uvrms")


# ----------------------------------------------------------------------------
# Code readings
# ----------------------------------------------------------------------------

def test_code_error_reads_the_settled_half_only():
    codes = numpy.concatenate([numpy.zeros(1000, dtype=int), numpy.tile([9, 10, 10, 10], 250)])
    assert model_bench.code_error(codes, 10) == pytest.approx(0.25)


def test_code_error_is_a_distance_both_ways():
    assert model_bench.code_error(numpy.full(400, 12), 10) == pytest.approx(2.0)
    assert model_bench.code_error(numpy.full(400, 8), 10) == pytest.approx(2.0)


def test_rms_error_known_sequence():
    codes = numpy.concatenate([numpy.full(600, 40), numpy.tile([1, -1, 2, -2], 150)])
    assert model_bench.rms_error(codes) == pytest.approx(math.sqrt(2.5))


def test_short_or_out_of_range_record_fails():
    with pytest.raises(model_bench.BenchError, match="fewer"):
        model_bench.rms_error(numpy.zeros(20, dtype=int))
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.code_error(numpy.full(400, 300), 10)


def test_code_record_read_and_garbled(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n-3\n10\n")
    assert list(model_bench.read_codes(str(path))) == [0, -3, 10]
    path.write_text("0\nx\n10\n")
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.read_codes(str(path))
    with pytest.raises(model_bench.BenchError, match="no code record"):
        model_bench.read_codes(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_band_noise_level_and_band():
    step, count = 10e-6, 40000
    noise = model_bench.band_noise(count, step, (60.0, 200.0), 0.02, 5)
    assert noise.max() - noise.min() == pytest.approx(0.02)
    power = numpy.abs(numpy.fft.rfft(noise)) ** 2
    frequency = numpy.fft.rfftfreq(count, step)
    inside = (frequency >= 60) & (frequency <= 200)
    assert power[~inside].sum() < 1e-20 * power[inside].sum()
    assert numpy.array_equal(noise, model_bench.band_noise(count, step, (60.0, 200.0), 0.02, 5))


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_unknown_corner_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(model_bench.BenchError, match="no offset sigma"):
        model_bench.environment()


# ----------------------------------------------------------------------------
# Worst channel
# ----------------------------------------------------------------------------

def test_delay_error_takes_the_worse_channel_in_either_order():
    assert model_bench.delay_error({"a": 1.0, "b": 2.0}, {"a": 1.5, "b": 4.0}) == pytest.approx(2.0)
    assert model_bench.delay_error({"a": 2.0, "b": 1.0}, {"a": 4.0, "b": 1.5}) == pytest.approx(2.0)
    assert model_bench.delay_error({"a": -3.0, "b": 1.0}, {"a": 0.0, "b": 1.5}) == pytest.approx(3.0)


def test_delay_error_refuses_unpaired_channels():
    with pytest.raises(model_bench.BenchError):
        model_bench.delay_error({"a": 1.0}, {"a": 1.0, "b": 2.0})
