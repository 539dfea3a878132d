#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py                 stock OpenROAD flow of the loop logic
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
DESIGN = "pcc_loop"
PLATFORM = "sky130hd"
# Routing takes most of the run and scales with threads. By the time the
# sign-off tool reaches this bench the sample runs have ended, so four
# threads find free cores.
CORES = 4
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

NUMBER = r"-?\d+\.\d+"
DRC_DETAILS = (
    r"srcs:( \S+)*",
    r"comment: .*",
    rf"bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+",
)

# No slack at or beyond this is a timed path (OpenSTA reports 1e30 for none).
UNTIMED_SLACK_NS = 1e6

FIGURES_SCRIPT = """\
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "check_setup begin"
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops \\
  -generated_clocks
puts "check_setup end"

foreach corner $::env(CORNERS) {
  puts [format "figure setup_%s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "figure hold_%s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

check_antennas
puts "figures end"
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def route_drc_count(report):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if re.fullmatch(r"violation type: \S.*", text):
            count += 1
        elif not any(re.fullmatch(pattern, text) for pattern in DRC_DETAILS):
            raise FlowError(f"unexpected line in the route DRC report: {text!r}")
        elif count == 0:
            raise FlowError("route DRC report has details before any violation")
    return count


def route_log_count(log):
    """Violations left after the last detailed routing iteration."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("route log has no completed detailed routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log gives no violation count")
    return int(counts[-1])


def antenna_counts(log):
    """Net and pin antenna violations from one check_antennas run."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", log, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("antenna check result missing or repeated")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna check gives {nets} nets but {pins} pins")
    return nets, pins


def setup_findings(log):
    """Lines that check_setup printed between its markers."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if not match:
        raise FlowError("timing session has no complete check_setup section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def timing_figures(log):
    """Setup and hold slack in ns for each corner."""
    if not re.search(r"^figures end$", log, re.M):
        raise FlowError("timing session stopped before its end")
    figures = {}
    for line in log.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if not match:
            raise FlowError(f"garbled figure line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {text!r}") from None
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        if not math.isfinite(value) or abs(value) >= UNTIMED_SLACK_NS:
            raise FlowError(f"figure {name} = {text} times no path")
        figures[name] = value
    wanted = {f"{check}_{corner}" for check in ("setup", "hold") for corner in CORNERS}
    if set(figures) != wanted:
        raise FlowError(f"timing figures {sorted(figures)} instead of {sorted(wanted)}")
    return figures


def worst_slack(figures, corner):
    return min(figures[f"setup_{corner}"], figures[f"hold_{corner}"])


# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{' and '.join(missing)} not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not a folder: {os.environ[name]}")
    tools = [tool for tool in TOOLS if shutil.which(tool) is None]
    if tools:
        raise FlowError(f"not found on PATH: {', '.join(tools)}")
    return Path(os.environ["FLOW_HOME"])


def make(flow_home, work, targets, log_path, extra=()):
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *extra, *targets]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}, "
                        f"log in {log_path}")
    return Path(log_path).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(work):
    flow_home = environment()

    # Fresh work folder
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    make(flow_home, work, ["finish"], work / "flow.log")

    # Timing and antennas of the final design
    script = work / "figures.tcl"
    script.write_text(FIGURES_SCRIPT)
    session = make(flow_home, work, ["run"], work / "figures.log",
                   [f"RUN_SCRIPT={script}", "RUN_LOG_NAME_STEM=7_figures"])

    stage = f"{PLATFORM}/{DESIGN}/base"
    return flow_figures(read(work / "reports" / stage / "5_route_drc.rpt"),
                        read(work / "logs" / stage / "5_2_route.log"),
                        session)


def flow_figures(drc_report, route_log, session):
    """The bench's figures from the route reports and the timing session."""
    drc = route_drc_count(drc_report)
    drc_logged = route_log_count(route_log)
    if drc != drc_logged:
        raise FlowError(f"route DRC report lists {drc} violations, its log {drc_logged}")

    findings = setup_findings(session)
    if findings:
        print("\n".join(findings), file=sys.stderr)
        raise FlowError("check_setup found unconstrained or unclocked timing")
    figures = timing_figures(session)
    antenna_nets, antenna_pins = antenna_counts(session)

    return {
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        **{f"{name}_ns": value for name, value in figures.items()},
        "violations": drc + antenna_nets,
        "slack_slow_ns": worst_slack(figures, "slow"),
        "slack_fast_ns": worst_slack(figures, "fast"),
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} WORK_FOLDER", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        results = run(Path(argv[1]).resolve())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
