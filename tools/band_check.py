#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_check.py                    60 Hz skew, AC against transient
# ----------------------------------------------------------------------------
"""Reruns the mismatch samples of the band bench with the largest 60 Hz
skew as transients (benches/band_check.sp) and prints the AC skew beside
the one read from zero crossings. Each rerun takes the models, mismatch
seed, cells and top level from the deck that signoff left in the sample's
run folder, so it simulates exactly that sample."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK_DECK = os.path.join(ROOT, "benches", "band_check.sp")
TOP_INCLUDE = re.compile(r"(?im)^\.include\s+\S*powder_lag\.spice\s*\n")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sample runs
# ----------------------------------------------------------------------------

def sample_runs(folder, corner):
    """Every mismatch run of the band bench at corner under a signoff run
    folder, as (run folder, seed, AC figures)."""
    bench = os.path.join(folder, "spec", "band")
    if not os.path.isdir(bench):
        raise CheckError(f"{folder}: no band runs")
    runs = []
    for name in sorted(os.listdir(bench)):
        if not name.startswith(f"{corner}_sample_"):
            continue
        run = os.path.join(bench, name)
        with open(os.path.join(run, "run.sp")) as handle:
            seed = re.search(r"(?m)^\.option seed=(\d+)", handle.read())
        if not seed:
            raise CheckError(f"{run}: the deck sets no mismatch seed")
        table = measure.read_table(os.path.join(run, "band.txt"))
        runs.append((run, int(seed[1]), dict(measure.phase_delays(table, [60]))))
    if not runs:
        raise CheckError(f"{bench}: no mismatch sample at {corner}")
    return runs


def largest(runs, count):
    if len(runs) < count:
        raise CheckError(f"{len(runs)} samples, fewer than the {count} asked for")
    return sorted(runs, key=lambda run: -abs(run[2]["skew_60_us"]))[:count]


# ----------------------------------------------------------------------------
# Rerun as a transient
# ----------------------------------------------------------------------------

def check_deck(sample_deck, cells, check_text):
    """The sample's deck up to its top level, the check deck's stimulus and
    control, then the sample's closing parameters, which set the mismatch."""
    top = re.search(r"(?m)^\.include cells\.spice\n(.*?^\.ends powder_lag\n)", sample_deck, re.S)
    control = sample_deck.rfind("\n.endc\n")
    if not top or control < 0:
        raise CheckError("the sample's deck has no top level or no control section")
    head = sample_deck[:top.start()] + f'.include "{cells}"\n' + top[1]
    closing = re.sub(r"(?m)^\.end\s*$", "", sample_deck[control + len("\n.endc\n"):])
    body = check_text.split("\n", 1)[1]
    if not TOP_INCLUDE.search(body):
        raise CheckError(f"{CHECK_DECK} does not include the top level")
    body = TOP_INCLUDE.sub("", body).replace("$ROOT", ROOT)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return head + body + closing + ".end\n"


def rerun(run, seed, out, start):
    folder = os.path.abspath(os.path.join(out, f"sample_{seed}"))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(run, "run.sp")) as handle:
        sample_deck = handle.read()
    with open(CHECK_DECK) as handle:
        check_text = handle.read()
    deck = os.path.join(folder, "band_check.sp")
    with open(deck, "w") as handle:
        handle.write(check_deck(sample_deck, os.path.abspath(os.path.join(run, "cells.spice")), check_text))

    # ngspice needs the start-up file that signoff wrote for the run
    spiceinit = os.path.abspath(os.path.join(run, "..", "..", "..", "spice"))
    if not os.path.exists(os.path.join(spiceinit, ".spiceinit")):
        raise CheckError(f"{spiceinit}: no .spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit, OPENBLAS_NUM_THREADS="1")
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", text):
        raise CheckError(f"{folder}/run.log: ngspice failed")
    cpu = re.search(r"Total cpu time \(seconds\) = (\S+)", text)
    figures = dict(measure.skew_us(measure.read_table(os.path.join(folder, "band_check.txt")), start, 1 / 60))
    return figures, float(cpu[1]) if cpu else None


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff run folder of the band bench with mismatch samples")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--count", type=int, default=3, help="samples rerun")
    parser.add_argument("--start", type=float, default=0.4004, help="seconds before which no crossing is read")
    parser.add_argument("--jobs", type=int, default=1, choices=[1, 2])
    parser.add_argument("--out", default="build/band_check")
    args = parser.parse_args(argv)

    try:
        picked = largest(sample_runs(args.folder, args.corner), args.count)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda run: rerun(run[0], run[1], args.out, args.start), picked))
    except (CheckError, measure.MeasureError) as error:
        print(f"band_check: {error}", file=sys.stderr)
        return 1

    print(f"{'seed':>6} {'AC skew us':>11} {'tran skew us':>13} {'tran / AC':>10} {'CPU s':>7}")
    for (_, seed, ac), (tran, cpu) in zip(picked, results):
        transient = tran["delay_b_us"] - tran["delay_a_us"]
        ratio = transient / ac["skew_60_us"] if ac["skew_60_us"] else float("nan")
        print(f"{seed:>6} {ac['skew_60_us']:>11.3f} {transient:>13.3f} {ratio:>10.3f} {cpu if cpu is not None else float('nan'):>7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
