#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tester.py                        two-sided test-mode skew read on the model
# ----------------------------------------------------------------------------
"""Runs the tester's skew read on the front-end model with the loop RTL.
Each read drives MIC_A with 60 to 200 Hz band-limited noise in test mode at
G = 4 and averages CODE over a fixed count of samples, once with PDEL = +10
and once with PDEL = -10, each from reset. The skew is half the sum of the
two means, in codes of 20 us. A read is rejected unless each mean lies
within 3 codes of its PDEL. The known skews are read with the channels'
offsets apart by one sigma of their difference, in each order."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/gaussian_pkg.sv", "model/tester.sv", "model/band_noise.sv", "model/front_end.sv", "rtl/pcc_loop.sv"]
CODE_US = 20.0
ACCEPT_CODES = 3.0


class TesterError(Exception):
    pass


def skew_read(mean_plus, mean_minus, pdel=10):
    """Skew in us from the two means, and whether the read is accepted."""
    accepted = abs(mean_plus - pdel) <= ACCEPT_CODES and abs(mean_minus + pdel) <= ACCEPT_CODES
    return (mean_plus + mean_minus) / 2 * CODE_US, accepted


def mean_code(text):
    found = re.findall(r"^mean_code = ([-0-9.eE+]+)$", text, re.M)
    if len(found) != 1:
        raise TesterError("the read printed no single mean_code line")
    return float(found[0])


def run_read(work, pdel, skew_us, offset_a_mv, offset_b_mv, settle, count):
    name = f"pdel{pdel:+d}_skew{skew_us:g}_a{offset_a_mv:+.3f}".replace("+", "p").replace("-", "m")
    image = os.path.join(work, name + ".vvp")
    defines = [f"-Ptester.PDEL={pdel}", f"-Ptester.SKEW_US={skew_us}", f"-Ptester.OFFSET_A_MV={offset_a_mv}",
               f"-Ptester.OFFSET_B_MV={offset_b_mv}", f"-Ptester.SETTLE={settle}", f"-Ptester.COUNT={count}"]
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *defines, *[os.path.join(ROOT, path) for path in SOURCES]],
                           capture_output=True, text=True)
    if build.returncode:
        raise TesterError(f"iverilog failed for {name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if run.returncode:
        raise TesterError(f"vvp failed for {name}: {run.stderr.strip()}")
    return mean_code(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder for the compiled reads")
    parser.add_argument("--sigma", type=float, default=0.4894, help="sigma of the offset difference in mV, tt")
    parser.add_argument("--skews", default="0,5,10,15", help="known skews in us")
    parser.add_argument("--settle", type=int, default=8192)
    parser.add_argument("--count", type=int, default=16384)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)

    cases = [(float(skew), order) for skew in args.skews.split(",") for order in (1, -1)]
    reads = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for skew, order in cases:
                offset_a, offset_b = order * args.sigma / 2, -order * args.sigma / 2
                for pdel in (10, -10):
                    reads[(skew, order, pdel)] = pool.submit(run_read, args.work, pdel, skew, offset_a, offset_b,
                                                             args.settle, args.count)
            means = {key: future.result() for key, future in reads.items()}
    except TesterError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    print(f"{'known us':>9} {'offset A mV':>12} {'mean +10':>9} {'mean -10':>9} {'read us':>8} {'error us':>9}  verdict")
    worst = 0.0
    for skew, order in cases:
        plus, minus = means[(skew, order, 10)], means[(skew, order, -10)]
        read, accepted = skew_read(plus, minus)
        worst = max(worst, abs(read - skew))
        print(f"{skew:9.1f} {order * args.sigma / 2:12.3f} {plus:9.3f} {minus:9.3f} {read:8.2f} {read - skew:9.2f}  "
              f"{'accepted' if accepted else 'rejected'}")
    print(f"worst_read_error_us = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
