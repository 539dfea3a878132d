#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_cpu.py                     simulation time of each bench
# ----------------------------------------------------------------------------
"""Prints a table of the time each bench took, from the run folders that
signoff leaves (spec/BENCH/... with run.log.cmd and run.log in each). CPU
seconds are the "Total cpu time" lines that a deck prints by calling this
script with --ngspice from its control section. Wall seconds run from the
command file to the last write of the log."""

import argparse
import os
import re
import sys

CPU_LINE = re.compile(r"Total cpu time \(seconds\) = ([0-9.eE+-]+)")


class TableError(Exception):
    pass


def run_times(folder):
    """Every run under a spec folder below folder, as (bench, cpu seconds or
    None, wall seconds or None)."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such folder")
    runs = []
    for root, _, files in sorted(os.walk(folder)):
        parts = os.path.relpath(root, folder).split(os.sep)
        if "run.log" not in files or "spec" not in parts[:-1]:
            continue
        bench = parts[parts.index("spec") + 1]
        log = os.path.join(root, "run.log")
        with open(log, errors="replace") as handle:
            found = CPU_LINE.findall(handle.read())
        cpu = sum(float(value) for value in found) if found else None
        command = os.path.join(root, "run.log.cmd")
        start = os.path.getmtime(command) if os.path.exists(command) else None
        wall = os.path.getmtime(log) - start if start is not None else None
        runs.append((bench, cpu, wall))
    if not runs:
        raise TableError(f"{folder}: no run.log under a spec folder")
    return runs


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
    return sorted(result, key=lambda row: -(row[2] if row[2] is not None else row[4] or 0))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="output folder of signoff run or signoff sim")
    parser.add_argument("--ngspice", action="store_true", help="print the CPU time of the ngspice that runs this")
    args = parser.parse_args(argv)
    try:
        if args.ngspice:
            print(f"Total cpu time (seconds) = {ngspice_cpu(os.getppid()):.2f}")
            return 0
        if not args.folder:
            raise TableError("no folder given")
        rows = table(run_times(args.folder))
    except TableError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1

    def number(value):
        return f"{value:10.1f}" if value is not None else f"{'-':>10}"

    print(f"{'bench':<12}{'runs':>6}{'cpu s':>10}{'cpu max':>10}{'wall s':>10}{'wall max':>10}")
    for bench, count, cpu, cpu_max, wall, wall_max in rows:
        print(f"{bench:<12}{count:>6}{number(cpu)}{number(cpu_max)}{number(wall)}{number(wall_max)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
