#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py                       figures from ngspice bench data
# ----------------------------------------------------------------------------
"""Reads the tables that the benches write with wrdata and prints figures as
"name = value" lines. Every reading that cannot be made raises, so a bench
never prints a figure it did not measure."""

import argparse
import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames. Complex
    vectors come as two columns of one name and are joined."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if len(header) < 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(header)} names")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    table, column = {header[0].lower(): rows[:, 0]}, 1
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"the table has no column {name}; it has {', '.join(table)}")
    return table[name.lower()]


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value passes level, by linear interpolation. edge is
    'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, when):
    """The value at each instant of when, by linear interpolation."""
    when = numpy.asarray(when, dtype=float)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("a sample instant lies outside the simulated time")
    return numpy.interp(when, time, value)


def logic_word(table, prefix, width, time, when, threshold):
    """A two's complement word from its bit columns v(PREFIX<width-1>) down
    to v(PREFIX0), read at each instant of when."""
    word = numpy.zeros(len(when), dtype=int)
    for bit in range(width):
        level = sample(time, column(table, f"v({prefix}{bit})"), when) > threshold
        word += level.astype(int) << bit
    return numpy.where(word >= 1 << (width - 1), word - (1 << width), word)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def channel_delay(time, source, output, reference, start, period):
    """Delay of an inverting channel, averaged over its rising and falling
    zero crossings after start. An output rise answers the nearest input
    fall, which an offset may place after it. Edges with no partner within a
    quarter of the tone's period, such as glitches at the release of reset,
    are left out."""
    edges = edge_delays(time, source, output, reference, start, period)
    rises = [delay for _, delay, edge in edges if edge == "rise"]
    falls = [delay for _, delay, edge in edges if edge == "fall"]
    if not rises or not falls:
        raise MeasureError(f"after {start} s no output edge of each sense lies within a quarter period of an input edge")
    return (numpy.mean(rises) + numpy.mean(falls)) / 2


def skew_us(table, start, period):
    time = column(table, "time")
    delay_a = channel_delay(time, column(table, "v(mic_a)"), column(table, "v(xdut.outa)"), column(table, "v(xdut.vcmp)"), start, period)
    delay_b = channel_delay(time, column(table, "v(mic_b)"), column(table, "v(xdut.outb)"), column(table, "v(xdut.vcmp)"), start, period)
    return [("delay_a_us", delay_a * 1e6), ("delay_b_us", delay_b * 1e6), ("skew_us", (delay_a - delay_b) * 1e6)]


def search_trip(time, source, decision, clock, threshold, start, count):
    """Trip point of an inverting channel from a successive-approximation
    search. After each of count rising clock edges the bench moves the input
    up if the decision is high and down if it is low, by a step that halves
    every edge, and the trip is the input after the last step. A decision is
    read 0.45 of a clock period after its edge, the input 0.2 us before the
    next edge and, after the last step, 0.9 of a period after the last edge.
    A search whose decisions all go one way has left its range, and one
    whose input moved against a decision is not a search, so both fail."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges >= start]
    if len(edges) < max(count, 2):
        raise MeasureError(f"{len(edges)} clock edges after the start, where the search takes {count}")
    edges = edges[:count]
    period = numpy.min(numpy.diff(edges))
    level = sample(time, decision, edges + 0.45 * period) > threshold
    if level.all() or not level.any():
        raise MeasureError(f"all {count} decisions of the search went {'high' if level.all() else 'low'}, so the trip lies outside its range")
    held = sample(time, source, numpy.append(edges - 0.2e-6, edges[-1] + 0.9 * period))
    moves = numpy.diff(held)
    if numpy.any(numpy.sign(moves) != numpy.where(level, 1.0, -1.0)):
        raise MeasureError("the input moved against a decision of the search")
    return held[-1]


def offsets_mv(table, threshold, start, count):
    """Offset of each channel, the trip point its search found, and the
    offset of channel A less that of channel B."""
    time, clock = column(table, "time"), column(table, "v(clk)")
    trips = {name: search_trip(time, column(table, f"v(mic_{name})"), column(table, f"v(sign_{name})"), clock, threshold, start, count)
             for name in ("a", "b")}
    return [("offset_a_mv", 1e3 * trips["a"]), ("offset_b_mv", 1e3 * trips["b"]),
            ("offset_difference_mv", 1e3 * (trips["a"] - trips["b"]))]


def settle_ms(table, band, threshold):
    """Time after which both outputs stay within band of their reference,
    read 0.2 us before every rising clock edge, where the comparators sample
    them. The kickback that follows each edge is left out."""
    time = column(table, "time")
    edges = crossings(time, column(table, "v(clk)"), threshold, "rise") - 0.2e-6
    edges = edges[edges >= time[0]]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    last = 0.0
    for name in ("a", "b"):
        error = numpy.abs(sample(time, column(table, f"v(xdut.out{name})") - column(table, "v(xdut.vcmp)"), edges))
        if error[-1] > band:
            raise MeasureError(f"output {name} is {error[-1] * 1e3:.1f} mV from its reference at the last edge")
        outside = numpy.nonzero(error > band)[0]
        if len(outside):
            last = max(last, edges[outside[-1] + 1])
    return [("settle_ms", last * 1e3)]


def output_errors(table):
    time = column(table, "time")
    reference = column(table, "v(xdut.vcmp)")
    return time, {name: column(table, f"v(xdut.out{name})") - reference for name in ("a", "b")}


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start} s and {stop} s")
    return inside


def supply_steps(table, step, settle, ripple_start):
    """Worst move of either output against its reference in the settle
    seconds after a supply step at step, from its level just before, and the
    worst peak-to-peak of either under supply ripple from ripple_start to the
    step."""
    time, errors = output_errors(table)
    after, ripple = window(time, step, step + settle), window(time, ripple_start, step - 50e-6)
    moves, spans = [], []
    for error in errors.values():
        level = sample(time, error, step - 50e-6)
        moves.append(numpy.max(numpy.abs(error[after] - level)))
        spans.append(numpy.ptp(error[ripple]))
    return [("step_error_mv", 1e3 * max(moves)), ("ripple_mvpp", 1e3 * max(spans))]


def burst_shift(table, start):
    """Worst mean of either output against its reference from start to the
    end, with the half swing there for comparison."""
    time, errors = output_errors(table)
    inside = window(time, start, time[-1])
    figures = []
    for name, error in errors.items():
        mean = numpy.trapezoid(error[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        figures += [(f"swing_{name}_mv", 1e3 * numpy.ptp(error[inside]) / 2), (f"shift_{name}_mv", 1e3 * mean)]
    worst = max(abs(value) for name, value in figures if name.startswith("shift"))
    return figures + [("shift_mv", worst)]


def tone_period(time, source):
    """Period of a running tone, twice the median spacing of its zero
    crossings."""
    moments = numpy.sort(numpy.concatenate([crossings(time, source, 0.0, edge) for edge in ("rise", "fall")]))
    if len(moments) < 3:
        raise MeasureError("the tone crosses zero fewer than three times")
    return 2 * float(numpy.median(numpy.diff(moments)))


def period_means(time, value, period, start):
    """Mean of value over every whole period that starts at or after start,
    the windows a hundredth of a period apart. Returns their starts and
    means."""
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    starts = numpy.arange(start, time[-1] - period, period / 100)
    if start < time[0] or len(starts) < 2:
        raise MeasureError(f"the record holds no whole period of {period * 1e3:.3g} ms after {start} s")
    means = (numpy.interp(starts + period, time, area) - numpy.interp(starts, time, area)) / period
    return starts, means


def time_within(moments, errors, tolerance, start, what):
    """Time from start until the first of the moments after which every
    error stays within tolerance. The last error must be within, or the
    record never shows the settling."""
    if len(errors) == 0:
        raise MeasureError(f"no reading of the {what} after {start} s")
    outside = numpy.nonzero(numpy.abs(errors) > tolerance)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        raise MeasureError(f"the {what} is still {abs(errors[-1]):.3g} off at the end of the record")
    first = moments[outside[-1] + 1] if len(outside) else moments[0]
    return max(first - start, 0.0)


def edge_delays(time, source, output, reference, start, period):
    """Delay of every output crossing after start from the nearest input
    crossing of the opposite sense, with its time and sense, in time order.
    Crossings with no partner within a quarter period are left out."""
    edges = []
    for out_edge, in_edge in (("rise", "fall"), ("fall", "rise")):
        inputs = crossings(time, source, 0.0, in_edge)
        outputs = crossings(time, output - reference, 0.0, out_edge)
        for moment in outputs[outputs >= start]:
            if len(inputs) == 0:
                break
            delay = moment - inputs[numpy.argmin(numpy.abs(inputs - moment))]
            if abs(delay) < period / 4:
                edges.append((moment, delay, out_edge))
    return sorted(edges)


def paired_delays(table, name, start, period):
    """Each rising delay of a channel averaged with the falling one after
    it, from start on, with the moment of the first of the two."""
    edges = edge_delays(column(table, "time"), column(table, f"v(mic_{name})"), column(table, f"v(xdut.out{name})"),
                        column(table, "v(xdut.vcmp)"), start, period)
    pairs = [(first[0], (first[1] + second[1]) / 2) for first, second in zip(edges, edges[1:]) if first[2] != second[2]]
    return numpy.array([moment for moment, _ in pairs]), numpy.array([delay for _, delay in pairs])


def release_case(released, reference, start, delay_period, band, tolerance):
    """Recovery of both channels from a release at start, against a
    reference run whose tones start with its record. Each channel settles
    when the mean of its output against VCMP over every whole tone period
    stays within band of the reference's mean over the period that starts
    as long after its tones. A loud tone makes that mean drift for seconds,
    so the reference's last period is no settled level. The channel whose
    tone has delay_period also settles in delay, when the mean of each
    rising and the next falling delay stays within tolerance of the same
    mean in the reference as long after its tones, so that crosstalk from
    the other channel's tone, alike in both runs, cancels. Returns the
    settling times, the offsets left at the end, the reference's drift and
    the name of the delay channel."""
    figures, timed = [], []
    for name in ("a", "b"):
        period = tone_period(column(reference, "time"), column(reference, f"v(mic_{name})"))
        time, errors = output_errors(reference)
        levels = period_means(time, errors[name], period, time[0])[1]
        time, errors = output_errors(released)
        starts, means = period_means(time, errors[name], period, start)
        count = min(len(levels), len(means))
        starts, means, levels = starts[:count], means[:count], levels[:count]
        settle = time_within(starts, means - levels, band, start, f"mean of output {name}")
        figures += [(f"settle_{name}_ms", settle * 1e3), (f"residue_{name}_mv", (means[-1] - levels[-1]) * 1e3),
                    (f"drift_{name}_mv", (levels[-1] - levels[0]) * 1e3)]
        if abs(period - delay_period) < 0.05 * delay_period:
            timed.append((name, period))
    if len(timed) != 1:
        raise MeasureError(f"{len(timed)} channels carry a tone of period {delay_period * 1e3:.4g} ms")
    name, period = timed[0]

    settled = channel_delay(column(reference, "time"), column(reference, f"v(mic_{name})"), column(reference, f"v(xdut.out{name})"),
                            column(reference, "v(xdut.vcmp)"), period, period)
    moments, delays = paired_delays(released, name, start, period)
    reference_moments, reference_delays = paired_delays(reference, name, column(reference, "time")[0], period)
    if len(moments) == 0:
        raise MeasureError(f"no delay of channel {name} after {start} s")
    if len(reference_moments) < 2 or moments[-1] - start > reference_moments[-1] + period:
        raise MeasureError("the reference run is shorter than the release run after its release")
    errors = delays - numpy.interp(moments - start, reference_moments - column(reference, "time")[0], reference_delays)
    delay = time_within(moments, errors, tolerance, start, f"delay of channel {name}")
    return figures + [(f"delay_{name}_us", settled * 1e6), (f"delay_{name}_ms", delay * 1e3)], name


def release_recovery(tables, start, delay_period, band, tolerance):
    """Figures of release_case for each pair of release and reference
    tables. Every channel's settling time is printed as release_settle_ms
    and every delay settling time as release_delay_ms, so each is judged."""
    if len(tables) == 0 or len(tables) % 2:
        raise MeasureError(f"{len(tables)} tables; the release figure takes a release and a reference table for each case")
    figures = []
    for case in range(len(tables) // 2):
        found, name = release_case(tables[2 * case], tables[2 * case + 1], start, delay_period, band, tolerance)
        values = dict(found)
        figures += [(f"case{case + 1}_{key}", value) for key, value in found]
        figures += [("release_settle_ms", values["settle_a_ms"]), ("release_settle_ms", values["settle_b_ms"]),
                    ("release_delay_ms", values[f"delay_{name}_ms"])]
    return figures


def mean_between(time, value, start, stop):
    """Mean of value from start to stop, by the trapezoidal rule with both
    ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window from {start} s to {stop} s does not lie inside the record")
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    return float(numpy.interp(stop, time, area) - numpy.interp(start, time, area)) / (stop - start)


def sustained_shift(table, span):
    """Mean of each output against its reference over the whole periods of
    its own tone that fit in the last span seconds of the record, and the
    larger of the two in magnitude."""
    time, errors = output_errors(table)
    figures = []
    for name, error in errors.items():
        period = tone_period(time, column(table, f"v(mic_{name})"))
        count = math.floor(span / period + 1e-6)
        if count < 1:
            raise MeasureError(f"a period of channel {name}'s tone ({period * 1e3:.4g} ms) is longer than the {span * 1e3:.4g} ms read")
        mean = mean_between(time, error, time[-1] - count * period, time[-1])
        figures += [(f"periods_{name}", count), (f"shift_{name}_mv", 1e3 * mean)]
    worst = max(abs(value) for name, value in figures if name.startswith("shift"))
    return figures + [("shift_mv", worst)]


def release_step(table, release, settle, span):
    """Move of each output against its reference caused by the release of
    RST_N with quiet inputs. The step is the mean of out - VCMP over span
    seconds that start settle seconds after the release, once the switching
    transient has passed, less its mean over the span seconds that end at
    the release. Returns both steps and the larger in magnitude."""
    time, errors = output_errors(table)
    figures = []
    for name, error in errors.items():
        before = mean_between(time, error, release - span, release)
        after = mean_between(time, error, release + settle, release + settle + span)
        figures.append((f"step_{name}_mv", 1e3 * (after - before)))
    return figures + [("step_mv", max(abs(value) for _, value in figures))]


def phase_delays(table, frequencies):
    """Phase delay of each inverting channel from its own pin to its output,
    -phase / (2 pi f), at each frequency of an AC table, and the skew, the
    delay of channel B less that of channel A. The inversion is taken out
    before the phase is read, so a delay is read within a quarter period.
    A channel that does not invert or does not amplify, as after a lost
    operating point, fails."""
    frequency = column(table, "frequency").real
    figures = []
    for hertz in frequencies:
        index = numpy.nonzero(numpy.abs(frequency - hertz) <= 1e-6 * hertz)[0]
        if len(index) != 1:
            raise MeasureError(f"the AC table holds {len(index)} points at {hertz:g} Hz")
        delays = {}
        for name in ("a", "b"):
            source, output = column(table, f"v(mic_{name})"), column(table, f"v(xdut.out{name})")
            if not numpy.iscomplexobj(output) or not numpy.iscomplexobj(source):
                raise MeasureError(f"channel {name}'s AC response must be complex")
            response = -output[index[0]] / source[index[0]]
            if abs(response) < 1:
                raise MeasureError(f"channel {name} has a gain of {abs(response):.3g} at {hertz:g} Hz")
            phase = numpy.angle(response)
            if abs(phase) >= math.pi / 2:
                raise MeasureError(f"channel {name} does not invert at {hertz:g} Hz (phase {math.degrees(phase) + 180:.1f} deg)")
            delays[name] = -phase / (2 * math.pi * hertz)
            figures.append((f"delay_{name}_{hertz:g}_us", delays[name] * 1e6))
        figures.append((f"skew_{hertz:g}_us", (delays["b"] - delays["a"]) * 1e6))
    return figures


def crosstalk_case(loud, reference, start, period):
    """Delay of the quiet channel, whose tone has period, beside a loud tone
    on the other channel, against a reference run in which the other pin
    is quiet. Returns the channel's name, the shift of its mean delay (rises
    and falls averaged from start to the end of the record) and the largest
    shift of a rise and the next fall averaged, in seconds. Both runs must
    start the quiet tone at the same instant."""
    spans = {name: numpy.ptp(column(loud, f"v(mic_{name})")) for name in ("a", "b")}
    name = min(spans, key=spans.get)
    other = "b" if name == "a" else "a"
    if spans[other] < 2 * spans[name]:
        raise MeasureError(f"neither pin of the loud run carries twice the swing of the other ({spans['a']:.3g} and {spans['b']:.3g} V)")
    for table, what in ((loud, "loud"), (reference, "reference")):
        found = tone_period(column(table, "time"), column(table, f"v(mic_{name})"))
        if abs(found - period) > 0.05 * period:
            raise MeasureError(f"the quiet tone of the {what} run has a period of {found * 1e3:.4g} ms, not {period * 1e3:.4g} ms")
    if numpy.ptp(column(reference, f"v(mic_{other})")) > 0.1 * numpy.ptp(column(reference, f"v(mic_{name})")):
        raise MeasureError(f"pin {other} of the reference run is not quiet")

    delays = []
    for table in (loud, reference):
        delays.append(channel_delay(column(table, "time"), column(table, f"v(mic_{name})"), column(table, f"v(xdut.out{name})"),
                                    column(table, "v(xdut.vcmp)"), start, period))
    moments, pairs = paired_delays(loud, name, start, period)
    reference_moments, reference_pairs = paired_delays(reference, name, start, period)
    if len(moments) == 0 or len(moments) != len(reference_moments) or numpy.max(numpy.abs(moments - reference_moments)) > period / 4:
        raise MeasureError(f"the edges of channel {name} after {start} s do not pair up between the two runs")
    shifts = pairs - reference_pairs
    return name, delays[0] - delays[1], float(shifts[numpy.argmax(numpy.abs(shifts))])


def crosstalk(tables, start, period):
    """Figures of crosstalk_case for each pair of loud and reference tables,
    with the largest magnitudes of the mean shift and the pair shift."""
    if len(tables) == 0 or len(tables) % 2:
        raise MeasureError(f"{len(tables)} tables; the crosstalk figure takes a loud and a reference table for each case")
    figures, means, pairs, names = [], [], [], []
    for case in range(len(tables) // 2):
        name, mean, pair = crosstalk_case(tables[2 * case], tables[2 * case + 1], start, period)
        if name in names:
            raise MeasureError(f"channel {name} is the quiet one in two cases")
        names.append(name)
        figures += [(f"shift_{name}_us", mean * 1e6), (f"pair_{name}_us", pair * 1e6)]
        means.append(abs(mean))
        pairs.append(abs(pair))
    return figures + [("delay_shift_us", max(means) * 1e6), ("pair_shift_us", max(pairs) * 1e6)]


def code_samples(table, threshold, prefix, width, start):
    """The word read at each rising clock edge after start; the logic moves it on the falling edge."""
    time = column(table, "time")
    edges = crossings(time, column(table, "v(clk)"), threshold, "rise")
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasureError(f"fewer than two clock edges after {start} s")
    return logic_word(table, prefix, width, time, edges, threshold)


def code_error(table, threshold, target, window):
    time = column(table, "time")
    codes = code_samples(table, threshold, "code", 8, time[-1] - window)
    return [("mean_code", float(numpy.mean(codes))), ("code_error", abs(float(numpy.mean(codes)) - target))]


def code_trace(table, threshold, step):
    """The code at every step seconds, read at the next rising clock edge."""
    time = column(table, "time")
    edges = crossings(time, column(table, "v(clk)"), threshold, "rise")
    marks = numpy.arange(step, time[-1], step)
    picked = edges[numpy.minimum(numpy.searchsorted(edges, marks), len(edges) - 1)]
    if len(picked) == 0:
        raise MeasureError("the record is shorter than one step")
    codes = logic_word(table, "code", 8, time, picked, threshold)
    return [(f"code_at_{mark * 1e3:g}ms", int(code)) for mark, code in zip(marks, codes)]


def net_update(table, threshold, start):
    accs = code_samples(table, threshold, "acc", 10, start)
    return [("acc_start_lsb", int(accs[0])), ("acc_end_lsb", int(accs[-1])), ("net_update_lsb", int(accs[-1] - accs[0]))]


def phase_margin(frequency, closed, reference_hz):
    """Loop gain from the closed-loop response H of a feedback amplifier,
    T = (H / H0) / (1 - H / H0), with H0 the response at reference_hz where
    the loop gain is large. Returns the unity-gain frequency and the margin."""
    if not numpy.iscomplexobj(closed):
        raise MeasureError("the closed-loop response must be complex")
    ideal = numpy.interp(reference_hz, frequency, closed.real) + 1j * numpy.interp(reference_hz, frequency, closed.imag)
    ratio = closed / ideal
    with numpy.errstate(divide="ignore", invalid="ignore"):
        loop = ratio / (1 - ratio)
    above = frequency > reference_hz
    magnitude = numpy.abs(loop[above])
    below_one = numpy.nonzero(magnitude < 1)[0]
    if len(below_one) == 0 or below_one[0] == 0:
        raise MeasureError("the loop gain does not fall through one above the reference")
    i = below_one[0]
    f = frequency[above]
    span = math.log(magnitude[i - 1]) - math.log(magnitude[i])
    fraction = math.log(magnitude[i - 1]) / span
    unity = math.exp(math.log(f[i - 1]) + fraction * (math.log(f[i]) - math.log(f[i - 1])))
    phase = numpy.unwrap(numpy.angle(loop[above]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    angle = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return unity, 180 + math.degrees(angle)


def margins(table, reference_hz):
    frequency = column(table, "frequency").real
    figures = []
    for name in ("a", "b"):
        closed = column(table, f"v(xdut.out{name})") / column(table, f"v(mic_{name})")
        unity, margin = phase_margin(frequency, closed, reference_hz)
        figures += [(f"unity_{name}_khz", unity / 1e3), ("phase_margin_deg", margin)]
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["skew", "offset", "settle", "lock", "update", "loop", "trace", "supply", "burst", "release",
                                           "sustained", "step", "band", "crosstalk"])
    parser.add_argument("table")
    parser.add_argument("more", nargs="*", help="release and crosstalk: the reference table, then a pair of tables for each further case")
    parser.add_argument("--supply", type=float, help="logic supply in volts, read at half its value")
    parser.add_argument("--start", type=float, default=0.0, help="seconds before which nothing is read")
    parser.add_argument("--band", type=float, default=0.02, help="settling band in volts")
    parser.add_argument("--target", type=float, default=0.0, help="expected code")
    parser.add_argument("--window", type=float, default=5e-3, help="seconds averaged at the end")
    parser.add_argument("--reference", type=float, default=1e3, help="frequency of the ideal gain")
    parser.add_argument("--period", type=float, default=1 / 150, help="period of the skew tone in seconds")
    parser.add_argument("--step", type=float, default=1e-3, help="seconds between trace points, or the supply step's time")
    parser.add_argument("--settle", type=float, default=2e-3, help="seconds read after the supply step")
    parser.add_argument("--ripple", type=float, default=0.0, help="start of the supply ripple in seconds")
    parser.add_argument("--tolerance", type=float, default=1e-6, help="delay tolerance in seconds")
    parser.add_argument("--count", type=int, default=0, help="clock edges of the offset search")
    parser.add_argument("--span", type=float, default=0.0, help="seconds averaged for the sustained level and the release step")
    parser.add_argument("--frequency", type=float, action="append", default=[], help="frequency of a phase delay, once for each")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        if args.more and args.figure not in ("release", "crosstalk"):
            raise MeasureError("this figure reads one table")
        if args.figure in ("sustained", "step") and args.span <= 0:
            raise MeasureError("this figure needs --span")
        if args.figure == "band" and not args.frequency:
            raise MeasureError("the band figure needs --frequency")
        if args.figure in ("offset", "lock", "update", "trace", "settle") and not args.supply:
            raise MeasureError("this figure needs --supply")
        if args.figure == "offset" and args.count < 2:
            raise MeasureError("the offset figure needs --count of 2 or more")
        threshold = args.supply / 2 if args.supply else None
        figures = {
            "skew": lambda: skew_us(table, args.start, args.period),
            "offset": lambda: offsets_mv(table, threshold, args.start, args.count),
            "settle": lambda: settle_ms(table, args.band, threshold),
            "lock": lambda: code_error(table, threshold, args.target, args.window),
            "update": lambda: net_update(table, threshold, args.start),
            "loop": lambda: margins(table, args.reference),
            "trace": lambda: code_trace(table, threshold, args.step),
            "supply": lambda: supply_steps(table, args.step, args.settle, args.ripple),
            "burst": lambda: burst_shift(table, args.start),
            "release": lambda: release_recovery([table] + [read_table(path) for path in args.more], args.start, args.period,
                                                args.band, args.tolerance),
            "sustained": lambda: sustained_shift(table, args.span),
            "step": lambda: release_step(table, args.start, args.settle, args.span),
            "band": lambda: phase_delays(table, args.frequency),
            "crosstalk": lambda: crosstalk([table] + [read_table(path) for path in args.more], args.start, args.period),
        }[args.figure]()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
