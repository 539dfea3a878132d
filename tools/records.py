#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py                       code transfer and tracking on the model
# ----------------------------------------------------------------------------
"""Long records of the front-end model with the loop RTL (model/record.sv).
The code transfer sweeps D over every code from -127 to +127 with a 150 Hz
tone of 100 mVpp at each G, from 0 upward and from 0 downward, and prints
the settled mean code's integral and differential nonlinearity. Tracking
runs 60 to 200 Hz band-limited noise from reset at several D and levels at
G = 4, settles for 5 s (2 s left the code 11 codes short at D = -100) and
prints the RMS code error over the next 0.5 s. The transfer table is
written for tools/plots.py."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/gaussian_pkg.sv", "model/record.sv", "model/band_noise.sv", "model/front_end.sv", "rtl/pcc_loop.sv"]
GSEL = {1: 0, 2: 1, 4: 2}
TRACK_DELAYS = (-100, -50, 0, 50, 100)
TRACK_LEVELS_VPP = (0.005, 0.02, 0.1)


class RecordError(Exception):
    pass


def points(text):
    """(delay, mean code, rms error) of every point line of a run."""
    found = [(int(delay), float(mean), float(rms))
             for delay, mean, rms in re.findall(r"^point (-?\d+) (\S+) (\S+)$", text, re.M)]
    if not found:
        raise RecordError("the run printed no point line")
    return found


def nonlinearity(delays, means):
    """Worst INL (mean code less D) and worst DNL (step less one code)."""
    order = numpy.argsort(delays)
    delays, means = numpy.asarray(delays)[order], numpy.asarray(means)[order]
    if len(delays) < 2 or numpy.any(numpy.diff(delays) != 1):
        raise RecordError("the transfer needs every code once")
    inl = means - delays
    dnl = numpy.diff(means) - 1.0
    return float(inl[numpy.argmax(numpy.abs(inl))]), float(dnl[numpy.argmax(numpy.abs(dnl))])


def run(work, name, parameters):
    image = os.path.join(work, name + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *[f"-Precord.{key}={value}" for key, value in parameters.items()],
                            *[os.path.join(ROOT, path) for path in SOURCES]], capture_output=True, text=True)
    if build.returncode:
        raise RecordError(f"iverilog failed for {name}: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if result.returncode or "$finish" not in result.stdout + result.stderr:
        raise RecordError(f"vvp failed for {name}: {result.stderr.strip()}")
    return points(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder for the runs and the transfer table")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)

    jobs = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for gain, gsel in GSEL.items():
                for last in (127, -127):
                    jobs[("transfer", gain, last)] = pool.submit(
                        run, args.work, f"transfer_g{gain}_{'up' if last > 0 else 'down'}",
                        {"GSEL": gsel, "FIRST": 0, "LAST": last, "STEP": 1 if last > 0 else -1})
            for level in TRACK_LEVELS_VPP:
                for delay in TRACK_DELAYS:
                    jobs[("tracking", level, delay)] = pool.submit(
                        run, args.work, f"tracking_{level * 1e3:g}mvpp_d{delay}",
                        {"GSEL": 2, "FIRST": delay, "LAST": delay, "STEP": 1, "SETTLE": 250000, "AVERAGE": 25000,
                         "NOISE": 1, "LEVEL": level / 6})
            results = {key: future.result() for key, future in jobs.items()}
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    columns = {}
    for gain in GSEL:
        merged = {}
        for last in (-127, 127):
            for delay, mean, _ in results[("transfer", gain, last)]:
                merged.setdefault(delay, mean)
        delays = sorted(merged)
        columns[gain] = [merged[delay] for delay in delays]
        try:
            inl, dnl = nonlinearity(delays, columns[gain])
        except RecordError as error:
            print(f"records: G = {gain}: {error}", file=sys.stderr)
            return 1
        print(f"transfer_g{gain}: worst INL {inl:+.3f} code, worst DNL {dnl:+.3f} code over D = {delays[0]} to {delays[-1]}")
    with open(os.path.join(args.work, "transfer.txt"), "w") as handle:
        handle.write("delay " + " ".join(f"code_g{gain}" for gain in GSEL) + "\n")
        for row, delay in enumerate(delays):
            handle.write(f"{delay} " + " ".join(f"{columns[gain][row]:.4f}" for gain in GSEL) + "\n")

    print(f"{'level mVpp':>10} " + " ".join(f"{'D = ' + str(delay):>9}" for delay in TRACK_DELAYS))
    for level in TRACK_LEVELS_VPP:
        errors = [results[("tracking", level, delay)][0][2] for delay in TRACK_DELAYS]
        print(f"{level * 1e3:10g} " + " ".join(f"{error:9.3f}" for error in errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
