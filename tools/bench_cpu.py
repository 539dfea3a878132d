#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_cpu.py                     simulation time of each bench
# ----------------------------------------------------------------------------
"""Prints a table of the time each bench took, from the run folders that
signoff leaves (spec/BENCH/POINT), and the total against the CI budgets. A
deck's run holds run.log, where the deck printed a "Total cpu time" line by
calling this script with --ngspice. A command bench's run holds command.log,
where the command printed "cpu_s = N" for itself and every process it
waited for. Wall seconds run from the command file to the last write of the
log. A run without its time is listed as missing and fails the table."""

import argparse
import math
import os
import re
import sys

# ngspice may leave its progress line unfinished, so the deck's time is
# matched anywhere in a line.
CPU_LINES = {
    "run.log":     re.compile(r"Total cpu time \(seconds\) = (.*)$", re.M),
    "command.log": re.compile(r"^cpu_s = (.*)$", re.M),
}

CPU_BUDGET_MIN  = 180
WALL_BUDGET_MIN = 28


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def log_cpu(path, pattern):
    """CPU seconds printed once in the log, None when the log has no such
    line. A repeated or unreadable value raises."""
    with open(path, errors="replace") as handle:
        found = pattern.findall(handle.read())
    if not found:
        return None
    if len(found) > 1:
        raise TableError(f"{path}: CPU time printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{path}: CPU time {found[0].strip()!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{path}: CPU time {found[0].strip()} is not a finite time")
    return value


def run_times(folder):
    """Every run in a spec/BENCH/POINT folder below folder, as (bench, cpu
    seconds or None, wall seconds or None). A run is known by its log or its
    command file, so a run whose log is missing is listed without times."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such folder")
    runs = []
    for root, _, files in sorted(os.walk(folder)):
        parts = os.path.relpath(root, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        for name, pattern in CPU_LINES.items():
            log, command = os.path.join(root, name), os.path.join(root, f"{name}.cmd")
            if name not in files:
                if f"{name}.cmd" in files:
                    runs.append((parts[-2], None, None))
                continue
            wall = os.path.getmtime(log) - os.path.getmtime(command) if f"{name}.cmd" in files else None
            runs.append((parts[-2], log_cpu(log, pattern), wall))
    if not runs:
        raise TableError(f"{folder}: no run under a spec folder")
    return runs


# ----------------------------------------------------------------------------
# Table and total
# ----------------------------------------------------------------------------

def table(runs):
    """Rows of bench, runs, CPU total and longest, wall total and longest,
    longest CPU first. A total with a run missing its time is None."""
    rows = {}
    for bench, cpu, wall in runs:
        rows.setdefault(bench, []).append((cpu, wall))
    result = []
    for bench, times in rows.items():
        cpus = [cpu for cpu, _ in times]
        walls = [wall for _, wall in times]
        cpu_total = None if None in cpus else sum(cpus)
        wall_total = None if None in walls else sum(walls)
        result.append((bench, len(times), cpu_total, None if cpu_total is None else max(cpus),
                       wall_total, None if wall_total is None else max(walls)))
    return sorted(result, key=lambda row: (row[2] is not None, row[2] or 0), reverse=True)


def total(runs):
    """CPU seconds of every run that has a time, and the count of runs
    without one."""
    known = [cpu for _, cpu, _ in runs if cpu is not None]
    return sum(known), len(runs) - len(known)


def budget_lines(cpu_s, missing, wall_s=None):
    if missing:
        cpu = f"missing for {missing} runs, at least {cpu_s / 60:.1f} min"
    else:
        cpu = f"{cpu_s / 60:.1f} min"
    lines = [f"CPU of every bench: {cpu} against {CPU_BUDGET_MIN} min"]
    if wall_s is not None:
        lines.append(f"wall time: {wall_s / 60:.1f} min against {WALL_BUDGET_MIN} min on 8 cores")
    return lines


# ----------------------------------------------------------------------------
# Times that a bench prints
# ----------------------------------------------------------------------------

SHELL_TIME = re.compile(r"(\d+)m(\d+(?:\.\d*)?)s")


def shell_times(text):
    """Seconds in the output of the shell's times, the user and system time
    of the shell on one line and of its waited-for children on the next."""
    lines = text.splitlines()
    if len(lines) != 2:
        raise TableError(f"times gave {len(lines)} lines, not 2")
    seconds = 0.0
    for line in lines:
        fields = line.split()
        matches = [SHELL_TIME.fullmatch(field) for field in fields]
        if len(fields) != 2 or not all(matches):
            raise TableError(f"unreadable times line {line!r}")
        seconds += sum(int(match[1]) * 60 + float(match[2]) for match in matches)
    return seconds


# ----------------------------------------------------------------------------
# ngspice's own time
# ----------------------------------------------------------------------------

def ngspice_cpu(pid):
    """User and system seconds of the nearest ngspice process at or above
    pid. ngspice's own rusage gives elapsed time on this build."""
    while pid > 1:
        try:
            with open(f"/proc/{pid}/stat") as handle:
                stat = handle.read()
        except OSError:
            break
        name, fields = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise TableError("no ngspice process above this one")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", help="output folders of signoff run or signoff sim")
    parser.add_argument("--wall", type=float, help="wall seconds of the whole run, printed against its budget")
    parser.add_argument("--ngspice", action="store_true", help="print the CPU time of the ngspice that runs this")
    parser.add_argument("--times", metavar="FILE", help="print the CPU time in FILE, written by the shell's times")
    args = parser.parse_args(argv)
    try:
        if args.ngspice:
            print(f"Total cpu time (seconds) = {ngspice_cpu(os.getppid()):.2f}")
            return 0
        if args.times:
            if not os.path.isfile(args.times):
                raise TableError(f"{args.times}: no such file")
            with open(args.times) as handle:
                print(f"cpu_s = {shell_times(handle.read()):.2f}")
            return 0
        if not args.folders:
            raise TableError("no folder given")
        runs = {folder: run_times(folder) for folder in args.folders}
    except TableError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1

    def number(value):
        return f"{value:10.1f}" if value is not None else f"{'missing':>10}"

    configs = {folder: os.path.basename(os.path.normpath(folder)) for folder in runs}
    width = max(len(name) for name in [*configs.values(), "config"]) + 2
    print(f"{'config':<{width}}{'bench':<12}{'runs':>6}{'cpu s':>10}{'cpu max':>10}{'wall s':>10}{'wall max':>10}")
    for folder, found in runs.items():
        for bench, count, cpu, cpu_max, wall, wall_max in table(found):
            print(f"{configs[folder]:<{width}}{bench:<12}{count:>6}{number(cpu)}{number(cpu_max)}{number(wall)}{number(wall_max)}")

    every = [run for found in runs.values() for run in found]
    cpu_s, missing = total(every)
    print(f"{'total':<{width + 12}}{len(every):>6}{number(None if missing else cpu_s)}")
    for line in budget_lines(cpu_s, missing, args.wall):
        print(line)
    if missing:
        print(f"bench_cpu: {missing} runs have no CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
