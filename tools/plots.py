#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py                         datasheet curves from bench tables
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the tables that the benches leave. The
PNG files in doc/ are written by this script (make plots) and committed with
it. Each option draws one figure."""

import argparse
import glob
import os
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def response(table, path):
    frequency = measure.column(table, "frequency").real
    figure, (gain, phase) = pyplot.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    for name in ("a", "b"):
        closed = -measure.column(table, f"v(xdut.out{name})") / measure.column(table, f"v(mic_{name})")
        gain.semilogx(frequency, 20 * numpy.log10(numpy.abs(closed)), label=f"channel {name.upper()}")
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(closed))), label=f"channel {name.upper()}")
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-20, 25)
    gain.set_xlim(1e-3, 1e6)
    gain.set_title("Preamp response, extracted pair, tt")
    phase.set_ylabel("phase of -OUT/MIC (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.legend()
    figure.tight_layout()
    figure.savefig(path)


def lock(table, supply, path):
    time = measure.column(table, "time")
    codes = measure.code_samples(table, supply / 2, "code", 8, 0.0)
    edges = measure.crossings(time, measure.column(table, "v(clk)"), supply / 2, "rise")
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(edges * 1e3, codes, where="post")
    axes.axhline(10, color="grey", linewidth=0.5)
    axes.set_xlabel("time from start (ms)")
    axes.set_ylabel("CODE")
    axes.set_title("Test mode, PDEL = +10, 397 Hz, extracted pair, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def skew_values(folder):
    """skew_us of every sample run under folder/CORNER_sample_N, by corner."""
    values = {}
    for log in sorted(glob.glob(os.path.join(folder, "*_sample_*", "post.log"))):
        corner = re.sub(r"_sample_\d+$", "", os.path.basename(os.path.dirname(log)))
        with open(log) as handle:
            found = re.findall(r"^skew_us = ([-0-9.eE+]+)$", handle.read(), re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{log}: no single skew_us line")
        values.setdefault(corner, []).append(float(found[0]))
    if not values:
        raise measure.MeasureError(f"{folder}: no sample run with a post.log")
    return values


def skew_histogram(folder, path):
    values = skew_values(folder)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    bins = numpy.linspace(-2, 2, 33)
    for corner, skews in sorted(values.items()):
        axes.hist(skews, bins=bins, histtype="step", label=f"{corner} ({len(skews)})")
    axes.set_xlabel("skew at 150 Hz, 20 mVpp (us)")
    axes.set_ylabel("samples")
    axes.set_title("Channel skew, extracted pair, mismatch")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def transfer(table, path):
    delay = measure.column(table, "delay")
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for name in [key for key in table if key.startswith("code_g")]:
        axes.plot(delay, measure.column(table, name) - delay, label=f"G = {name[6:]}")
    axes.set_xlabel("delay D (codes of 20 us)")
    axes.set_ylabel("mean code - D")
    axes.set_title("Code transfer, model, tone, tt parameters")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", help="table of the gain bench: response_tt.png")
    parser.add_argument("--lock", help="table of the lock bench: lock_tt.png")
    parser.add_argument("--skew", help="skew bench folder of a sign-off run: skew_histogram.png")
    parser.add_argument("--transfer", help="code transfer table of the model: code_transfer.png")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        if args.gain:
            response(measure.read_table(args.gain), os.path.join(args.out, "response_tt.png"))
        if args.lock:
            lock(measure.read_table(args.lock), args.supply, os.path.join(args.out, "lock_tt.png"))
        if args.skew:
            skew_histogram(args.skew, os.path.join(args.out, "skew_histogram.png"))
        if args.transfer:
            transfer(measure.read_table(args.transfer), os.path.join(args.out, "code_transfer.png"))
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
