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
    delays = []
    for out_edge, in_edge in (("rise", "fall"), ("fall", "rise")):
        inputs = crossings(time, source, 0.0, in_edge)
        outputs = crossings(time, output - reference, 0.0, out_edge)
        outputs = outputs[outputs >= start]
        if len(inputs) == 0 or len(outputs) == 0:
            raise MeasureError(f"no {in_edge} of the input or {out_edge} of the output after {start} s")
        for moment in outputs:
            delay = moment - inputs[numpy.argmin(numpy.abs(inputs - moment))]
            if abs(delay) < period / 4:
                delays.append((delay, out_edge))
    rises = [delay for delay, edge in delays if edge == "rise"]
    falls = [delay for delay, edge in delays if edge == "fall"]
    if not rises or not falls:
        raise MeasureError("no output edge lies within a quarter period of an input edge")
    return (numpy.mean(rises) + numpy.mean(falls)) / 2


def skew_us(table, start, period):
    time = column(table, "time")
    delay_a = channel_delay(time, column(table, "v(mic_a)"), column(table, "v(xdut.outa)"), column(table, "v(xdut.vcmp)"), start, period)
    delay_b = channel_delay(time, column(table, "v(mic_b)"), column(table, "v(xdut.outb)"), column(table, "v(xdut.vcmp)"), start, period)
    return [("delay_a_us", delay_a * 1e6), ("delay_b_us", delay_b * 1e6), ("skew_us", (delay_a - delay_b) * 1e6)]


def trip_point(time, source, decision, clock, threshold, start):
    """Input level at which an inverting channel's decision flips. Each flip
    is placed midway between the input just before the clock edge that made
    it and just before the edge before, clear of the kickback that follows
    an edge. Rising and falling ramps are averaged, so a lag or hysteresis
    of the channel cancels."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges after the start")
    level = sample(time, decision, edges + 0.45 * numpy.min(numpy.diff(edges))) > threshold
    value = sample(time, source, edges - 0.2e-6)
    flips = numpy.nonzero(level[1:] != level[:-1])[0] + 1
    rising = [(value[i] + value[i - 1]) / 2 for i in flips if not level[i] and value[i] > value[i - 1]]
    falling = [(value[i] + value[i - 1]) / 2 for i in flips if level[i] and value[i] < value[i - 1]]
    if not rising or not falling:
        raise MeasureError(f"the decision flipped {len(rising)} times on rising input and {len(falling)} on falling")
    return (rising[0] + falling[0]) / 2


def offsets_mv(table, threshold, start):
    time, clock = column(table, "time"), column(table, "v(clk)")
    return [(f"offset_{name}_mv", 1e3 * trip_point(time, column(table, f"v(mic_{name})"), column(table, f"v(sign_{name})"), clock, threshold, start))
            for name in ("a", "b")]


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
    parser.add_argument("figure", choices=["skew", "offset", "settle", "lock", "update", "loop", "trace", "supply", "burst"])
    parser.add_argument("table")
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
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        if args.figure in ("offset", "lock", "update", "trace", "settle") and not args.supply:
            raise MeasureError("this figure needs --supply")
        threshold = args.supply / 2 if args.supply else None
        figures = {
            "skew": lambda: skew_us(table, args.start, args.period),
            "offset": lambda: offsets_mv(table, threshold, args.start),
            "settle": lambda: settle_ms(table, args.band, threshold),
            "lock": lambda: code_error(table, threshold, args.target, args.window),
            "update": lambda: net_update(table, threshold, args.start),
            "loop": lambda: margins(table, args.reference),
            "trace": lambda: code_trace(table, threshold, args.step),
            "supply": lambda: supply_steps(table, args.step, args.settle, args.ripple),
            "burst": lambda: burst_shift(table, args.start),
        }[args.figure]()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
