#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py                         datasheet curves from bench tables
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the tables that `signoff sim` leaves for
the loop and lock benches at tt. The PNG files in doc/ are written by this
script (make plots) and committed with it."""

import argparse
import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def response(table, path):
    frequency = measure.column(table, "frequency").real
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for name in ("a", "b"):
        closed = measure.column(table, f"v(xdut.out{name})") / measure.column(table, f"v(mic_{name})")
        axes.semilogx(frequency, 20 * numpy.log10(numpy.abs(closed)), label=f"channel {name.upper()}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Preamp response, schematic, tt")
    axes.set_ylim(-20, 25)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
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
    axes.set_title("Test mode, PDEL = +10, 397 Hz, schematic, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop_table")
    parser.add_argument("lock_table")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        response(measure.read_table(args.loop_table), os.path.join(args.out, "response_tt.png"))
        lock(measure.read_table(args.lock_table), args.supply, os.path.join(args.out, "lock_tt.png"))
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
