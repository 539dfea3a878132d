# ----------------------------------------------------------------------------
# test_measure.py                  known answers for the bench figures
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import band_check  # noqa: E402
import bench_cpu  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_table(path, names, columns):
    """A table in the form wrdata writes with wr_singlescale and wr_vecnames."""
    header, data = [], []
    for name, values in zip(names, columns):
        if numpy.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        numpy.savetxt(handle, numpy.column_stack(data))
    return str(path)


def clock(time, period=20e-6, high=1.8):
    """High in the first half of each period. The small lead keeps rounding
    from moving an edge by one time step."""
    return numpy.where(((time / period + 1e-6) % 1.0) < 0.5, high, 0.0)


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

def test_crossings_tell_rise_from_fall():
    time = numpy.linspace(0, 1, 100001)
    value = numpy.sin(2 * math.pi * 2 * time + 0.1)
    rise, fall = (2 * math.pi - 0.1) / (4 * math.pi), (math.pi - 0.1) / (4 * math.pi)
    assert numpy.allclose(measure.crossings(time, value, 0.0, "rise"), [rise, rise + 0.5], atol=1e-4)
    assert numpy.allclose(measure.crossings(time, value, 0.0, "fall"), [fall, fall + 0.5], atol=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "both")


def test_logic_word_is_twos_complement():
    time = numpy.array([0.0, 1.0])
    table = {f"v(code{bit})": numpy.full(2, 1.8 * ((0b11110110 >> bit) & 1)) for bit in range(8)}
    assert measure.logic_word(table, "code", 8, time, [0.5], 0.9)[0] == -10
    table = {f"v(code{bit})": numpy.full(2, 1.8 * ((0b00001010 >> bit) & 1)) for bit in range(8)}
    assert measure.logic_word(table, "code", 8, time, [0.5], 0.9)[0] == 10


# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------

def channel(time, delay, offset):
    """An inverting channel of gain 10 with a pure delay and an output offset."""
    return 0.9 + offset - 10 * 0.01 * numpy.sin(2 * math.pi * 150 * (time - 0.1e-3 - delay))


def skew_table(path, delay_a, delay_b):
    """The tone starts at 0.1 ms, with a few small glitches on the inputs at
    that instant as the release of reset gives them."""
    time = numpy.linspace(0, 20e-3, 40001)
    source = numpy.where(time > 0.1e-3, 0.01 * numpy.sin(2 * math.pi * 150 * (time - 0.1e-3)), 0.0)
    glitch = (time > 0.09e-3) & (time < 0.1e-3)
    source[glitch] = 1e-5 * numpy.sin(2 * math.pi * 300e3 * time[glitch])
    columns = [time, source, source, channel(time, delay_a, 0.004), channel(time, delay_b, -0.003), numpy.full_like(time, 0.9)]
    return write_table(path, ["time", "v(mic_a)", "v(mic_b)", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def figures(pairs):
    return {name: value for name, value in pairs}


def test_skew_known_delays_both_orders(tmp_path):
    found = figures(measure.skew_us(measure.read_table(skew_table(tmp_path / "a.txt", 5e-6, 2e-6)), 1e-3, 1 / 150))
    assert found["delay_a_us"] == pytest.approx(5.0, abs=0.05)
    assert found["delay_b_us"] == pytest.approx(2.0, abs=0.05)
    assert found["skew_us"] == pytest.approx(3.0, abs=0.05)
    found = figures(measure.skew_us(measure.read_table(skew_table(tmp_path / "b.txt", 2e-6, 5e-6)), 1e-3, 1 / 150))
    assert found["skew_us"] == pytest.approx(-3.0, abs=0.05)


def test_offset_does_not_move_the_mean_delay(tmp_path):
    time = numpy.linspace(0, 20e-3, 400001)
    source = 0.01 * numpy.sin(2 * math.pi * 150 * (time - 0.1e-3))
    shifted = measure.channel_delay(time, source, channel(time, 4e-6, 0.02), numpy.full_like(time, 0.9), 6.7e-3, 1 / 150)
    assert shifted == pytest.approx(4e-6, abs=0.05e-6)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def offset_table(path, trip_a, trip_b, count=8, steering=1.0):
    """Both inputs rest at 0 V until the clock starts at 0.5 ms, and each
    is then searched as the bench does: after each rising edge it moves by
    2 mV halved every edge, up if the inverting channel's decision is high
    (input below its trip). steering -1 moves it the wrong way."""
    time = numpy.arange(0, 0.5e-3 + 20e-6 * (count + 1), 0.1e-6)
    edges = 0.5e-3 + 20e-6 * numpy.arange(count + 1)
    phase = time - 0.5e-3
    columns = [time, numpy.where(phase >= 0, clock(numpy.maximum(phase, 0)), 0.0)]
    searched = []
    for trip in (trip_a, trip_b):
        level, inputs, signs = 0.0, numpy.zeros_like(time), numpy.full_like(time, 1.8)
        for number, edge in enumerate(edges[:count]):
            high = level < trip
            after = time >= edge + 1e-9
            signs[after] = 1.8 if high else 0.0
            inputs[time >= edge + 2.5e-6] = level + steering * (2e-3 / 2 ** number) * (1 if high else -1)
            level += steering * (2e-3 / 2 ** number) * (1 if high else -1)
        searched.append((inputs, signs))
    columns += [searched[0][0], searched[1][0], searched[0][1], searched[1][1]]
    return write_table(path, ["time", "v(clk)", "v(mic_a)", "v(mic_b)", "v(sign_a)", "v(sign_b)"], columns)


def test_offset_known_trip_points_both_signs(tmp_path):
    table = measure.read_table(offset_table(tmp_path / "a.txt", 1.3e-3, -2.1e-3))
    found = figures(measure.offsets_mv(table, 0.9, 0.45e-3, 8))
    assert found["offset_a_mv"] == pytest.approx(1.3, abs=0.02)
    assert found["offset_b_mv"] == pytest.approx(-2.1, abs=0.02)
    assert found["offset_difference_mv"] == pytest.approx(3.4, abs=0.03)
    table = measure.read_table(offset_table(tmp_path / "b.txt", -2.1e-3, 1.3e-3))
    found = figures(measure.offsets_mv(table, 0.9, 0.45e-3, 8))
    assert found["offset_a_mv"] == pytest.approx(-2.1, abs=0.02)
    assert found["offset_difference_mv"] == pytest.approx(-3.4, abs=0.03)


def test_offset_trip_outside_the_search_fails(tmp_path):
    table = measure.read_table(offset_table(tmp_path / "a.txt", 4.5e-3, 0.0))
    with pytest.raises(measure.MeasureError, match="outside its range"):
        measure.offsets_mv(table, 0.9, 0.45e-3, 8)


def test_offset_search_against_its_decisions_fails(tmp_path):
    table = measure.read_table(offset_table(tmp_path / "a.txt", 1.3e-3, 0.5e-3, steering=-1.0))
    with pytest.raises(measure.MeasureError):
        measure.offsets_mv(table, 0.9, 0.45e-3, 8)


def test_offset_short_search_fails(tmp_path):
    table = measure.read_table(offset_table(tmp_path / "a.txt", 1.3e-3, 0.5e-3, count=5))
    with pytest.raises(measure.MeasureError, match="clock edges"):
        measure.offsets_mv(table, 0.9, 0.45e-3, 8)


def test_offset_command_needs_its_count(tmp_path):
    path = offset_table(tmp_path / "a.txt", 1.3e-3, 0.5e-3)
    assert measure.main(["offset", path, "--supply", "1.8", "--start", "0.45e-3"]) == 1
    assert measure.main(["offset", path, "--supply", "1.8", "--start", "0.45e-3", "--count", "8"]) == 0


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settle_table(path, tau_a, tau_b, kick=0.0):
    """Two outputs settling from 0.5 V away, with a kickback spike of kick
    volts in the 2 us after every rising clock edge."""
    time = numpy.linspace(0, 30e-3, 30001)
    reference = numpy.full_like(time, 0.9)
    spike = numpy.where(((time % 20e-6) > 0.2e-6) & ((time % 20e-6) < 2.2e-6), kick, 0.0)
    columns = [time, clock(time), reference + 0.5 * numpy.exp(-time / tau_a) + spike,
               reference - 0.5 * numpy.exp(-time / tau_b) - spike, reference]
    return write_table(path, ["time", "v(clk)", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def test_settle_takes_the_slower_channel_both_orders(tmp_path):
    expected = 2e-3 * math.log(0.5 / 0.02) * 1e3
    for name, taus in (("a.txt", (2e-3, 0.5e-3)), ("b.txt", (0.5e-3, 2e-3))):
        found = figures(measure.settle_ms(measure.read_table(settle_table(tmp_path / name, *taus)), 0.02, 0.9))
        assert found["settle_ms"] == pytest.approx(expected, abs=0.03)


def test_settle_ignores_kickback_after_the_edge(tmp_path):
    expected = 2e-3 * math.log(0.5 / 0.02) * 1e3
    found = figures(measure.settle_ms(measure.read_table(settle_table(tmp_path / "a.txt", 2e-3, 0.5e-3, 0.05)), 0.02, 0.9))
    assert found["settle_ms"] == pytest.approx(expected, abs=0.03)


def test_settle_never_reached_fails(tmp_path):
    table = measure.read_table(settle_table(tmp_path / "a.txt", 100e-3, 1e-3))
    with pytest.raises(measure.MeasureError):
        measure.settle_ms(table, 0.02, 0.9)


# ----------------------------------------------------------------------------
# Supply step and loud burst
# ----------------------------------------------------------------------------

def supply_table(path, move_a, move_b, ripple_a, ripple_b):
    time = numpy.linspace(0, 10e-3, 10001)
    reference = 0.9 + numpy.where(time > 7e-3, -0.05, 0.0)
    bump = numpy.where(time > 7e-3, numpy.exp(-(time - 7e-3) / 0.2e-3), 0.0)
    wave = numpy.where((time > 1e-3) & (time < 6e-3), numpy.sin(2 * math.pi * 1e3 * time), 0.0)
    columns = [time, reference - 0.01 + move_a * bump + ripple_a / 2 * wave,
               reference + 0.004 + move_b * bump + ripple_b / 2 * wave, reference]
    return write_table(path, ["time", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def test_supply_step_and_ripple_worst_of_both_orders(tmp_path):
    for name, values in (("a.txt", (0.03, -0.01, 0.004, 0.002)), ("b.txt", (-0.01, 0.03, 0.002, 0.004))):
        table = measure.read_table(supply_table(tmp_path / name, *values))
        found = figures(measure.supply_steps(table, 7e-3, 2e-3, 1e-3))
        assert found["step_error_mv"] == pytest.approx(30.0, abs=0.3)
        assert found["ripple_mvpp"] == pytest.approx(4.0, abs=0.1)


def burst_table(path, shift_a, shift_b):
    time = numpy.linspace(0, 0.1, 10001)
    wave = 0.025 * numpy.sin(2 * math.pi * 60 * time)
    columns = [time, 0.9 + shift_a + wave, 0.9 + shift_b - wave, numpy.full_like(time, 0.9)]
    return write_table(path, ["time", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def test_burst_shift_known_means_both_orders(tmp_path):
    for name, shifts in (("a.txt", (0.03, -0.005)), ("b.txt", (-0.005, 0.03))):
        found = figures(measure.burst_shift(measure.read_table(burst_table(tmp_path / name, *shifts)), 0.1 - 1 / 60))
        assert found["shift_mv"] == pytest.approx(30.0, abs=0.3)
        assert found["swing_a_mv"] == pytest.approx(25.0, abs=0.3)
    found = figures(measure.burst_shift(measure.read_table(burst_table(tmp_path / "c.txt", -0.03, 0.0)), 0.1 - 1 / 60))
    assert found["shift_a_mv"] == pytest.approx(-30.0, abs=0.3)


# ----------------------------------------------------------------------------
# Release during sound
# ----------------------------------------------------------------------------

RELEASE = 20e-3


def release_run(path, tones, offsets, leads, onset=RELEASE):
    """Inverting channels of gain 10 and 2 us delay. tones maps each channel
    to its frequency and amplitude; offsets and leads map it to the output
    offset in volts and the extra lead in seconds, as functions of the time
    after onset (negative before it)."""
    time = numpy.arange(0, 0.16, 5e-6)
    after = time - onset
    names, sources, outputs = ["time", "v(mic_a)", "v(mic_b)", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], [], []
    for name in ("a", "b"):
        frequency, amplitude = tones[name]
        sources.append(amplitude * numpy.sin(2 * math.pi * frequency * time))
        shifted = time - 2e-6 + leads[name](after)
        outputs.append(0.9 + 0.001 + offsets[name](after) - 10 * amplitude * numpy.sin(2 * math.pi * frequency * shifted))
    return measure.read_table(write_table(path, names, [time] + sources + outputs + [numpy.full_like(time, 0.9)]))


def none(after):
    return numpy.zeros_like(after)


def late_step(after):
    """10 mV until 40 ms after the release."""
    return numpy.where(after < 40e-3, 0.01, 0.0)


def fast_decay(after):
    """10 mV decaying with 5 ms from the release."""
    return numpy.where(after < 0, 0.0, 0.01 * numpy.exp(-numpy.maximum(after, 0) / 5e-3))


def slow_lead(after):
    """100 us decaying with 10 ms from the release."""
    return numpy.where(after < 0, 0.0, 100e-6 * numpy.exp(-numpy.maximum(after, 0) / 10e-3))


def release_figures(tmp_path, tones, offsets, leads):
    released = release_run(tmp_path / "released.txt", tones, offsets, leads)
    reference = release_run(tmp_path / "reference.txt", tones, {"a": none, "b": none}, {"a": none, "b": none})
    found, name = measure.release_case(released, reference, RELEASE, 1 / 150, 2.5e-3, 1e-6)
    return figures(found), name


def test_release_known_settling_both_orders(tmp_path):
    # A 10 mV step held for 40 ms leaves every 60 Hz window that starts before
    # 40 ms - T/4 out of band. 10 mV decaying with 5 ms leaves a 150 Hz window
    # mean of 5.52 mV e^(-t/5 ms), in band after 3.96 ms.
    loud, quiet = (60, 0.05), (150, 0.01)
    found, name = release_figures(tmp_path, {"a": loud, "b": quiet}, {"a": late_step, "b": fast_decay}, {"a": none, "b": none})
    assert name == "b"
    assert found["settle_a_ms"] == pytest.approx(40 - 1e3 / 240, abs=0.2)
    assert found["settle_b_ms"] == pytest.approx(3.96, abs=0.1)
    assert found["delay_b_us"] == pytest.approx(2.0, abs=0.05)
    found, name = release_figures(tmp_path, {"a": quiet, "b": loud}, {"a": fast_decay, "b": late_step}, {"a": none, "b": none})
    assert name == "a"
    assert found["settle_a_ms"] == pytest.approx(3.96, abs=0.1)
    assert found["settle_b_ms"] == pytest.approx(40 - 1e3 / 240, abs=0.2)


def test_release_known_delay_settling_both_orders(tmp_path):
    # A lead of 100 us e^(-t/10 ms), averaged over a rise and the next fall,
    # is within 1 us after 44.5 ms, and the next pair starts within half a
    # period of 150 Hz.
    loud, quiet = (60, 0.05), (150, 0.01)
    found, name = release_figures(tmp_path, {"a": loud, "b": quiet}, {"a": none, "b": none}, {"a": none, "b": slow_lead})
    assert name == "b"
    assert 44.3 < found["delay_b_ms"] < 48.0
    found, name = release_figures(tmp_path, {"a": quiet, "b": loud}, {"a": none, "b": none}, {"a": slow_lead, "b": none})
    assert name == "a"
    assert 44.3 < found["delay_a_ms"] < 48.0


def test_release_delay_cancels_crosstalk_alike_in_both_runs(tmp_path):
    # A lead of 1.5 us at 30 Hz after the tones start, in both runs, is the
    # other channel's crosstalk; against the reference's mean delay it would
    # hold the figure out of tolerance to the end.
    def beat(after):
        return 1.5e-6 * numpy.sin(2 * math.pi * 30 * after)

    tones = {"a": (60, 0.05), "b": (150, 0.01)}
    released = release_run(tmp_path / "released.txt", tones, {"a": none, "b": none}, {"a": none, "b": beat})
    reference = release_run(tmp_path / "reference.txt", tones, {"a": none, "b": none}, {"a": none, "b": beat}, onset=0.0)
    found = figures(measure.release_case(released, reference, RELEASE, 1 / 150, 2.5e-3, 1e-6)[0])
    assert found["delay_b_ms"] < 4


def test_release_follows_the_drift_of_the_reference(tmp_path):
    # Both outputs drift by 0.1 V/s from the instant that their tones reach
    # them; the release run's lags the reference's by RELEASE.
    def drift(after):
        return numpy.maximum(after, 0) * 0.1

    tones = {"a": (60, 0.05), "b": (150, 0.01)}
    released = release_run(tmp_path / "released.txt", tones, {"a": drift, "b": drift}, {"a": none, "b": none})
    reference = release_run(tmp_path / "reference.txt", tones, {"a": drift, "b": drift}, {"a": none, "b": none}, onset=0.0)
    found = figures(measure.release_case(released, reference, RELEASE, 1 / 150, 2.5e-3, 1e-6)[0])
    assert found["settle_a_ms"] == pytest.approx(0.0, abs=0.01)
    assert found["residue_b_mv"] == pytest.approx(0.0, abs=0.05)
    assert found["drift_a_mv"] > 10


def test_release_offset_sign_is_kept(tmp_path):
    def low(after):
        return numpy.where(after < 0, 0.0, -0.002)

    found, _ = release_figures(tmp_path, {"a": (60, 0.05), "b": (150, 0.01)}, {"a": low, "b": none}, {"a": none, "b": none})
    assert found["residue_a_mv"] == pytest.approx(-2.0, abs=0.05)
    assert found["settle_a_ms"] == pytest.approx(0.0, abs=0.01)


def test_release_that_never_settles_fails(tmp_path):
    def stuck(after):
        return numpy.where(after < 0, 0.0, 0.004)

    def open_switch(after):
        return numpy.where(after < 0, 0.0, 50e-6)

    tones = {"a": (60, 0.05), "b": (150, 0.01)}
    with pytest.raises(measure.MeasureError):
        release_figures(tmp_path, tones, {"a": stuck, "b": none}, {"a": none, "b": none})
    with pytest.raises(measure.MeasureError):
        release_figures(tmp_path, tones, {"a": none, "b": none}, {"a": none, "b": open_switch})


def test_release_needs_one_delay_channel(tmp_path):
    with pytest.raises(measure.MeasureError):
        release_figures(tmp_path, {"a": (150, 0.05), "b": (150, 0.01)}, {"a": none, "b": none}, {"a": none, "b": none})


def test_release_command_line(tmp_path):
    tones = {"a": (60, 0.05), "b": (150, 0.01)}
    release_run(tmp_path / "released.txt", tones, {"a": late_step, "b": none}, {"a": none, "b": none})
    release_run(tmp_path / "reference.txt", tones, {"a": none, "b": none}, {"a": none, "b": none})
    paths = [str(tmp_path / "released.txt"), str(tmp_path / "reference.txt")]
    options = ["--start", str(RELEASE), "--band", "2.5e-3"]
    assert measure.main(["release"] + paths + options) == 0
    assert measure.main(["release"] + paths[:1] + options) == 1
    assert measure.main(["release"] + paths + paths[:1] + options) == 1
    assert measure.main(["release", paths[0], str(tmp_path / "absent.txt")] + options) == 1
    assert measure.main(["burst"] + paths + ["--start", "0.1"]) == 1


# ----------------------------------------------------------------------------
# Sustained tone and release step
# ----------------------------------------------------------------------------

def sustained_table(path, shift_a, shift_b, length=0.1):
    """60 Hz on channel A and 500 Hz on channel B at 100 mVpp, gain 10,
    with each output mean at its shift over the last 45 ms and 20 mV higher
    before."""
    time = numpy.linspace(0, length, 200001)
    early = numpy.where(time < length - 45e-3, 0.02, 0.0)
    source_a, source_b = 0.05 * numpy.sin(2 * math.pi * 60 * time), 0.05 * numpy.sin(2 * math.pi * 500 * time)
    columns = [time, source_a, source_b, 0.9 + early + shift_a - 10 * source_a, 0.9 + early + shift_b - 10 * source_b, numpy.full_like(time, 0.9)]
    return write_table(path, ["time", "v(mic_a)", "v(mic_b)", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def test_sustained_known_means_both_orders(tmp_path):
    for name, shifts in (("a.txt", (0.025, -0.004)), ("b.txt", (-0.004, 0.025))):
        found = figures(measure.sustained_shift(measure.read_table(sustained_table(tmp_path / name, *shifts)), 40e-3))
        assert found["shift_mv"] == pytest.approx(25.0, abs=0.05)
        assert found["periods_a"] == 2 and found["periods_b"] == 20
    found = figures(measure.sustained_shift(measure.read_table(sustained_table(tmp_path / "c.txt", -0.012, 0.003)), 40e-3))
    assert found["shift_a_mv"] == pytest.approx(-12.0, abs=0.05)
    assert found["shift_b_mv"] == pytest.approx(3.0, abs=0.05)
    assert found["shift_mv"] == pytest.approx(12.0, abs=0.05)


def test_sustained_shorter_than_a_period_fails(tmp_path):
    table = measure.read_table(sustained_table(tmp_path / "a.txt", 0.0, 0.0))
    with pytest.raises(measure.MeasureError, match="longer than"):
        measure.sustained_shift(table, 10e-3)
    table = measure.read_table(sustained_table(tmp_path / "b.txt", 0.0, 0.0, length=0.03))
    with pytest.raises(measure.MeasureError, match="inside the record"):
        measure.sustained_shift(table, 40e-3)
    assert measure.main(["sustained", str(tmp_path / "b.txt")]) == 1


def step_table(path, step_a, step_b):
    """Outputs at 1 mV below VCMP until a release at 300 us, then a 20 mV
    dip that decays with 5 us and the step."""
    time = numpy.arange(0, 0.8e-3, 0.5e-6)
    after = time > 300e-6
    dip = numpy.where(after, -0.02 * numpy.exp(-(time - 300e-6) / 5e-6), 0.0)
    columns = [time, 0.899 + dip + numpy.where(after, step_a, 0.0), 0.899 + dip + numpy.where(after, step_b, 0.0), numpy.full_like(time, 0.9)]
    return write_table(path, ["time", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"], columns)


def test_release_step_known_steps_both_orders(tmp_path):
    for name, steps in (("a.txt", (0.009, -0.002)), ("b.txt", (-0.002, 0.009))):
        found = figures(measure.release_step(measure.read_table(step_table(tmp_path / name, *steps)), 300e-6, 300e-6, 200e-6))
        assert found["step_mv"] == pytest.approx(9.0, abs=0.02)
    found = figures(measure.release_step(measure.read_table(step_table(tmp_path / "c.txt", -0.006, 0.004)), 300e-6, 300e-6, 200e-6))
    assert found["step_a_mv"] == pytest.approx(-6.0, abs=0.02)
    assert found["step_b_mv"] == pytest.approx(4.0, abs=0.02)
    assert found["step_mv"] == pytest.approx(6.0, abs=0.02)


def test_release_step_outside_the_record_fails(tmp_path):
    path = step_table(tmp_path / "a.txt", 0.009, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.release_step(measure.read_table(path), 300e-6, 400e-6, 200e-6)
    with pytest.raises(measure.MeasureError):
        measure.release_step(measure.read_table(path), 100e-6, 300e-6, 200e-6)
    assert measure.main(["step", path, "--start", "300e-6", "--settle", "300e-6"]) == 1
    assert measure.main(["step", path, "--start", "300e-6", "--settle", "300e-6", "--span", "200e-6"]) == 0


# ----------------------------------------------------------------------------
# Phase delay at the band edges
# ----------------------------------------------------------------------------

def band_table(path, delays_a, delays_b, sign=-1.0, gain=10.0):
    """AC response at 60, 280 and 500 Hz of two channels of gain 10 with a
    pure delay from each pin, the pins themselves a little out of phase
    with the source. delays map each frequency to seconds."""
    frequency = numpy.array([60.0, 280.0, 500.0])
    columns = [frequency]
    for delays, tilt in ((delays_a, 0.01), (delays_b, -0.02)):
        pin = numpy.exp(1j * tilt * frequency / 500)
        delay = numpy.array([delays.get(hertz, 0.0) for hertz in frequency])
        columns += [sign * gain * pin * numpy.exp(-2j * math.pi * frequency * delay), pin]
    return write_table(path, ["frequency", "v(xdut.outa)", "v(mic_a)", "v(xdut.outb)", "v(mic_b)"], columns)


def test_band_known_delays_both_orders(tmp_path):
    path = band_table(tmp_path / "a.txt", {60: -77e-6, 500: 2.2e-6}, {60: -69e-6, 500: 2.5e-6})
    found = figures(measure.phase_delays(measure.read_table(path), [60, 500]))
    assert found["delay_a_60_us"] == pytest.approx(-77.0, abs=0.01)
    assert found["delay_b_500_us"] == pytest.approx(2.5, abs=0.01)
    assert found["skew_60_us"] == pytest.approx(8.0, abs=0.01)
    assert found["skew_500_us"] == pytest.approx(0.3, abs=0.01)
    path = band_table(tmp_path / "b.txt", {60: -69e-6, 500: 2.5e-6}, {60: -77e-6, 500: 2.2e-6})
    found = figures(measure.phase_delays(measure.read_table(path), [60, 500]))
    assert found["skew_60_us"] == pytest.approx(-8.0, abs=0.01)
    assert found["skew_500_us"] == pytest.approx(-0.3, abs=0.01)


def test_band_reads_small_leads_and_lags_across_the_inversion(tmp_path):
    # The inverted phase of a tiny lead lies just under -180 deg and that of
    # a tiny lag just over +180 deg.
    path = band_table(tmp_path / "a.txt", {60: -0.05e-6}, {60: 0.05e-6})
    found = figures(measure.phase_delays(measure.read_table(path), [60]))
    assert found["delay_a_60_us"] == pytest.approx(-0.05, abs=0.001)
    assert found["delay_b_60_us"] == pytest.approx(0.05, abs=0.001)
    assert found["skew_60_us"] == pytest.approx(0.1, abs=0.001)


def test_band_channel_that_does_not_invert_fails(tmp_path):
    path = band_table(tmp_path / "a.txt", {60: 1e-6}, {60: 1e-6}, sign=1.0)
    with pytest.raises(measure.MeasureError, match="does not invert"):
        measure.phase_delays(measure.read_table(path), [60])


def test_band_channel_that_does_not_amplify_fails(tmp_path):
    path = band_table(tmp_path / "a.txt", {60: 1e-6}, {60: 1e-6}, gain=1e-9)
    with pytest.raises(measure.MeasureError, match="gain"):
        measure.phase_delays(measure.read_table(path), [60])


def test_band_missing_frequency_fails(tmp_path):
    path = band_table(tmp_path / "a.txt", {}, {})
    with pytest.raises(measure.MeasureError, match="150 Hz"):
        measure.phase_delays(measure.read_table(path), [60, 150])
    assert measure.main(["band", path]) == 1
    assert measure.main(["band", path, "--frequency", "60", "--frequency", "500"]) == 0


def test_band_needs_a_complex_response(tmp_path):
    path = write_table(tmp_path / "a.txt", ["frequency", "v(xdut.outa)", "v(mic_a)", "v(xdut.outb)", "v(mic_b)"],
                       [numpy.array([60.0, 500.0])] + [numpy.array([-10.0, -10.0]), numpy.ones(2)] * 2)
    assert measure.main(["band", path, "--frequency", "60"]) == 1


def band_samples(root, skews):
    """A signoff run folder of the band bench at ff_hot with one sample a
    60 Hz skew, channel A at 0 us."""
    with open(os.path.join(CASES, "band_check", "run.sp")) as handle:
        deck = handle.read()
    for seed, skew in enumerate(skews, 1):
        folder = root / "spec" / "band" / f"ff_hot_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck.replace(".option seed=1 ", f".option seed={seed} "))
        band_table(folder / "band.txt", {60: 0.0}, {60: skew})
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return str(root)


def test_band_check_picks_the_largest_skews_both_signs(tmp_path):
    runs = band_check.sample_runs(band_samples(tmp_path / "a", [1e-6, -9e-6, 4e-6, 8.5e-6, -2e-6]), "ff_hot")
    assert [seed for _, seed, _ in band_check.largest(runs, 3)] == [2, 4, 3]
    runs = band_check.sample_runs(band_samples(tmp_path / "b", [9e-6, -1e-6, -8.5e-6, 4e-6]), "ff_hot")
    assert [seed for _, seed, _ in band_check.largest(runs, 2)] == [1, 3]
    assert band_check.largest(runs, 1)[0][2]["skew_60_us"] == pytest.approx(9.0, abs=0.01)
    with pytest.raises(band_check.CheckError):
        band_check.largest(runs, 5)


def test_band_check_deck_keeps_the_sample(tmp_path):
    with open(os.path.join(CASES, "band_check", "run.sp")) as handle:
        sample = handle.read().replace(".option seed=1 ", ".option seed=17 ")
    with open(band_check.CHECK_DECK) as handle:
        deck = band_check.check_deck(sample, "/runs/sample_17/cells.spice", handle.read())
    lines = deck.split("\n")
    assert ".option seed=17 klu gmin=1e-18 abstol=1e-15 itl1=1000 method=gear" in lines
    assert '.include "/runs/sample_17/cells.spice"' in lines
    assert not any(line.startswith(".include") and "powder_lag.spice" in line for line in lines)
    assert lines.index(".ends powder_lag") < lines.index(".control") < lines.index(".endc") < lines.index(".param MC_MM_SWITCH=1", lines.index(".endc"))
    assert any(line.startswith("Va ") and "SIN(" in line for line in lines)
    assert "DC 0 AC 1" not in deck and "$ROOT" not in deck
    assert [line for line in lines if line.strip() == ".end"] == [".end"]


def test_band_check_without_samples_fails(tmp_path):
    assert band_check.main([str(tmp_path / "absent")]) == 1
    root = band_samples(tmp_path / "a", [1e-6, 2e-6])
    assert band_check.main([root, "--corner", "tt"]) == 1
    assert band_check.main([root, "--count", "3"]) == 1
    with pytest.raises(band_check.CheckError, match="no top level"):
        band_check.check_deck("* run\n.option seed=3\n.end\n", "cells.spice", "title\n.include ../spice/powder_lag.spice\n")


def test_band_check_sample_without_seed_fails(tmp_path):
    root = band_samples(tmp_path / "a", [1e-6])
    path = tmp_path / "a" / "spec" / "band" / "ff_hot_sample_1" / "run.sp"
    path.write_text(path.read_text().replace(".option seed=1 ", ".option "))
    with pytest.raises(band_check.CheckError, match="seed"):
        band_check.sample_runs(root, "ff_hot")


# ----------------------------------------------------------------------------
# Crosstalk
# ----------------------------------------------------------------------------

CROSSTALK_START = 31.7667e-3


def crosstalk_run(path, quiet, loud_amplitude, shift=0.0, bump=0.0, quiet_tone=150):
    """5 mVpp on the quiet channel and a 60 Hz tone of loud_amplitude on the
    other, both from 0.1 ms, through inverting channels of gain 10 and 3 us
    delay. The quiet channel's delay moves by shift, and by bump more on
    its one output edge between 40 and 41 ms."""
    time = numpy.arange(0, 65.2e-3, 2e-6)
    on = time >= 0.1e-3
    names = ["time", "v(mic_a)", "v(mic_b)", "v(xdut.outa)", "v(xdut.outb)", "v(xdut.vcmp)"]
    sources, outputs = {}, {}
    for name in ("a", "b"):
        frequency, amplitude, delay = (quiet_tone, 2.5e-3, 3e-6) if name == quiet else (60, loud_amplitude, 3e-6)
        if name == quiet:
            delay = delay + shift + numpy.where((time > 40e-3) & (time < 41e-3), bump, 0.0)
        sources[name] = numpy.where(on, amplitude * numpy.sin(2 * math.pi * frequency * (time - 0.1e-3)), 0.0)
        outputs[name] = 0.9 - 10 * numpy.where(on, amplitude * numpy.sin(2 * math.pi * frequency * (time - 0.1e-3 - delay)), 0.0)
    columns = [time, sources["a"], sources["b"], outputs["a"], outputs["b"], numpy.full_like(time, 0.9)]
    return write_table(path, names, columns)


def crosstalk_tables(tmp_path, first, second):
    """A loud and a reference table with channel A quiet, then with channel
    B quiet; first and second hold the quiet channel's shift and bump."""
    return [measure.read_table(crosstalk_run(tmp_path / "loud_1.txt", "a", 0.05, *first)),
            measure.read_table(crosstalk_run(tmp_path / "reference_1.txt", "a", 0.0)),
            measure.read_table(crosstalk_run(tmp_path / "loud_2.txt", "b", 0.05, *second)),
            measure.read_table(crosstalk_run(tmp_path / "reference_2.txt", "b", 0.0))]


def test_crosstalk_known_shifts_both_orders(tmp_path):
    # A bump of 10 us on one of ten edges adds 1 us to the mean of five rises
    # and five falls, and 5 us to each of the two pairs that hold it.
    tables = crosstalk_tables(tmp_path, (0.6e-6, 10e-6), (-1.4e-6, 0.0))
    found = figures(measure.crosstalk(tables, CROSSTALK_START, 1 / 150))
    assert found["shift_a_us"] == pytest.approx(1.6, abs=0.02)
    assert found["shift_b_us"] == pytest.approx(-1.4, abs=0.02)
    assert found["pair_a_us"] == pytest.approx(5.6, abs=0.02)
    assert found["delay_shift_us"] == pytest.approx(1.6, abs=0.02)
    assert found["pair_shift_us"] == pytest.approx(5.6, abs=0.02)
    tables = crosstalk_tables(tmp_path, (-1.4e-6, 0.0), (0.6e-6, -10e-6))
    found = figures(measure.crosstalk(tables, CROSSTALK_START, 1 / 150))
    assert found["shift_b_us"] == pytest.approx(-0.4, abs=0.02)
    assert found["pair_b_us"] == pytest.approx(-4.4, abs=0.02)
    assert found["delay_shift_us"] == pytest.approx(1.4, abs=0.02)
    assert found["pair_shift_us"] == pytest.approx(4.4, abs=0.02)


def test_crosstalk_reference_with_the_loud_tone_fails(tmp_path):
    tables = crosstalk_tables(tmp_path, (0.0, 0.0), (0.0, 0.0))
    tables[1] = measure.read_table(crosstalk_run(tmp_path / "bad.txt", "a", 0.05))
    with pytest.raises(measure.MeasureError, match="not quiet"):
        measure.crosstalk(tables, CROSSTALK_START, 1 / 150)


def test_crosstalk_quiet_tone_of_another_period_fails(tmp_path):
    tables = crosstalk_tables(tmp_path, (0.0, 0.0), (0.0, 0.0))
    tables[0] = measure.read_table(crosstalk_run(tmp_path / "bad.txt", "a", 0.05, quiet_tone=120))
    with pytest.raises(measure.MeasureError, match="period"):
        measure.crosstalk(tables, CROSSTALK_START, 1 / 150)


def test_crosstalk_same_quiet_channel_twice_fails(tmp_path):
    tables = crosstalk_tables(tmp_path, (0.0, 0.0), (0.0, 0.0))
    with pytest.raises(measure.MeasureError, match="two cases"):
        measure.crosstalk(tables[:2] + tables[:2], CROSSTALK_START, 1 / 150)


def test_crosstalk_command_line(tmp_path):
    crosstalk_tables(tmp_path, (0.0, 0.0), (0.0, 0.0))
    paths = [str(tmp_path / name) for name in ("loud_1.txt", "reference_1.txt", "loud_2.txt", "reference_2.txt")]
    options = ["--start", str(CROSSTALK_START), "--period", str(1 / 150)]
    assert measure.main(["crosstalk"] + paths + options) == 0
    assert measure.main(["crosstalk"] + paths[:3] + options) == 1
    assert measure.main(["crosstalk"] + paths[:3] + [str(tmp_path / "absent.txt")] + options) == 1


# ----------------------------------------------------------------------------
# Loop code and accumulator
# ----------------------------------------------------------------------------

def word_table(path, prefix, width, words):
    """One word a clock period, changing on the falling edge as the logic does."""
    period = 20e-6
    time = numpy.arange(0, len(words) * period, period / 20)
    index = numpy.minimum(((time + period / 2) // period).astype(int), len(words) - 1)
    values = numpy.array(words)[index] & ((1 << width) - 1)
    names, columns = ["time", "v(clk)"], [time, clock(time, period)]
    for bit in range(width):
        names.append(f"v({prefix}{bit})")
        columns.append(1.8 * ((values >> bit) & 1))
    return write_table(path, names, columns)


def test_code_error_known_mean(tmp_path):
    words = [0] * 500 + [9, 11, 10, 10] * 100
    found = figures(measure.code_error(measure.read_table(word_table(tmp_path / "a.txt", "code", 8, words)), 0.9, 10, 5e-3))
    assert found["mean_code"] == pytest.approx(10.0, abs=0.05)
    assert found["code_error"] == pytest.approx(0.0, abs=0.05)
    words = [0] * 500 + [-10, -11] * 200
    found = figures(measure.code_error(measure.read_table(word_table(tmp_path / "b.txt", "code", 8, words)), 0.9, 10, 5e-3))
    assert found["mean_code"] == pytest.approx(-10.5, abs=0.05)
    assert found["code_error"] == pytest.approx(20.5, abs=0.05)


def test_code_trace_follows_the_word(tmp_path):
    words = list(range(-5, 45))
    found = measure.code_trace(measure.read_table(word_table(tmp_path / "a.txt", "code", 8, words)), 0.9, 100e-6)
    assert [value for _, value in found[:3]] == [1, 6, 11]
    assert found[0][0] == "code_at_0.1ms"


def test_net_update_sign(tmp_path):
    words = [0, 0, 4, 8, 7, 12, 13]
    found = figures(measure.net_update(measure.read_table(word_table(tmp_path / "a.txt", "acc", 10, words)), 0.9, 0.0))
    assert found["net_update_lsb"] == 13
    words = [0, 0, -4, -9, -200]
    found = figures(measure.net_update(measure.read_table(word_table(tmp_path / "b.txt", "acc", 10, words)), 0.9, 0.0))
    assert found["net_update_lsb"] == -200


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = numpy.logspace(0, 8, 801)
    loop = two_pole(frequency, 1000.0, 100.0, 200e3)
    closed = -10 * loop / (1 + loop)
    unity, margin = measure.phase_margin(frequency, closed, 1e3)
    omega = 2 * math.pi * unity
    exact = 180 - math.degrees(math.atan(omega / (2 * math.pi * 100)) + math.atan(omega / (2 * math.pi * 200e3)))
    assert abs(abs(two_pole(unity, 1000.0, 100.0, 200e3)) - 1) < 0.02
    assert margin == pytest.approx(exact, abs=0.5)
    assert 50 < margin < 70


def test_phase_margin_needs_a_complex_response():
    frequency = numpy.logspace(0, 6, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, numpy.ones(61), 1e3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    assert measure.main(["skew", str(tmp_path / "absent.txt")]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(xdut.outa)\n0 1\n1e-6 banana\n")
    assert measure.main(["settle", str(path), "--supply", "1.8"]) == 1


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "short.txt", ["time", "v(xdut.outa)"], [numpy.arange(3.0), numpy.zeros(3)])
    assert measure.main(["settle", path, "--supply", "1.8"]) == 1


def test_logic_figure_without_threshold_fails(tmp_path):
    path = word_table(tmp_path / "a.txt", "code", 8, [1, 2, 3])
    assert measure.main(["lock", path]) == 1


# ----------------------------------------------------------------------------
# Simulation time table
# ----------------------------------------------------------------------------


def run_folder(root, bench, corner, cpus, wall):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    lines = [f" Reference value :  2.9e-05Total cpu time (seconds) = {cpu}" for cpu in cpus]
    (folder / "run.log").write_text("\n".join(["Circuit: * run"] + lines + ["Note: done"]) + "\n")
    start = 1.7e9
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (start + wall, start + wall))


def test_bench_cpu_sums_each_bench(tmp_path):
    run_folder(tmp_path, "offset", "tt", [20.5], 22.0)
    run_folder(tmp_path, "offset", "ss_cold", [30.0], 31.0)
    run_folder(tmp_path, "lock", "tt", [150.0], 160.0)
    run_folder(tmp_path, "gain", "tt", [], 4.0)
    rows = {row[0]: row for row in bench_cpu.table(bench_cpu.run_times(str(tmp_path)))}
    assert rows["offset"][1:] == (2, pytest.approx(50.5), pytest.approx(30.0), pytest.approx(53.0), pytest.approx(31.0))
    assert rows["lock"][2] == pytest.approx(150.0)
    assert rows["gain"][2] is None and rows["gain"][4] == pytest.approx(4.0)
    assert [row[0] for row in bench_cpu.table(bench_cpu.run_times(str(tmp_path)))][:2] == ["lock", "offset"]


def test_bench_cpu_refuses_a_time_printed_twice(tmp_path):
    # ngspice's time is cumulative, so a second line would count it twice
    run_folder(tmp_path, "lock", "tt", [100.0, 150.0], 160.0)
    with pytest.raises(bench_cpu.TableError, match="printed 2 times"):
        bench_cpu.run_times(str(tmp_path))


def test_bench_cpu_without_runs_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "spec").mkdir()
    assert bench_cpu.main([str(tmp_path)]) == 1


def test_ngspice_cpu_outside_ngspice_fails():
    with pytest.raises(bench_cpu.TableError):
        bench_cpu.ngspice_cpu(os.getpid())
    assert bench_cpu.main(["--ngspice"]) == 1
