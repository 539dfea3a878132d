# ----------------------------------------------------------------------------
# test_bench_cpu.py                known answers for the bench time table
# ----------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_cpu  # noqa: E402
from bench_cpu import TableError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "bench_cpu"
START = 1_800_000_000

# CPU seconds printed in each case log
DECK_CPU  = 649.59
MODEL_CPU = 74.3302
LOGIC_CPU = 60.96
FLOW_CPU  = 986.5


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def place(folder, where, log, case, wall=None):
    """A run folder below folder holding case as its log, with a command
    file written wall seconds before the log. No case leaves the log out."""
    run = folder.joinpath(*where.split("/"))
    run.mkdir(parents=True, exist_ok=True)
    command = run / f"{log}.cmd"
    command.write_text("cd . && true\n")
    os.utime(command, (START, START))
    if case is not None:
        shutil.copy(CASES / case, run / log)
        os.utime(run / log, (START + wall, START + wall))
    return run


def clean_run(folder):
    place(folder, "spec/gain/tt", "run.log", "deck_run.log", 50)
    place(folder, "spec/model/ss_cold", "command.log", "model_command.log", 200)
    place(folder, "spec/logic/tt", "command.log", "logic_command.log", 62)
    place(folder, "spec/flow/tt", "command.log", "flow_command.log", 420)
    return folder


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_deck_and_command_runs_read(tmp_path):
    runs = sorted(bench_cpu.run_times(str(clean_run(tmp_path))))
    assert runs == [
        ("flow", pytest.approx(FLOW_CPU), pytest.approx(420)),
        ("gain", pytest.approx(DECK_CPU), pytest.approx(50)),
        ("logic", pytest.approx(LOGIC_CPU), pytest.approx(62)),
        ("model", pytest.approx(MODEL_CPU), pytest.approx(200)),
    ]


def test_fault_runs_count_and_tool_logs_do_not(tmp_path):
    place(tmp_path, "spec/gain/tt", "run.log", "deck_run.log", 50)
    place(tmp_path, "faults/vcmp/run/spec/gain/ff_hot", "run.log", "deck_run.log", 30)
    place(tmp_path, "faults/vcmp", "run.log", "deck_run.log", 30)
    place(tmp_path, "spec/gain", "run.log", "deck_run.log", 30)
    runs = bench_cpu.run_times(str(tmp_path))
    assert sorted(runs) == [("gain", pytest.approx(DECK_CPU), pytest.approx(30)),
                            ("gain", pytest.approx(DECK_CPU), pytest.approx(50))]


def test_missing_log_is_listed_without_times(tmp_path):
    place(tmp_path, "spec/gain/tt", "run.log", "deck_run.log", 50)
    place(tmp_path, "spec/flow/tt", "command.log", None)
    assert sorted(bench_cpu.run_times(str(tmp_path)))[0] == ("flow", None, None)


@pytest.mark.parametrize("log, case", [("run.log", "deck_no_time.log"), ("command.log", "command_no_time.log")])
def test_log_without_time_is_listed_without_cpu(tmp_path, log, case):
    place(tmp_path, "spec/noise/tt", log, case, 15)
    assert bench_cpu.run_times(str(tmp_path)) == [("noise", None, pytest.approx(15))]


@pytest.mark.parametrize("log, case, message", [
    ("run.log", "deck_garbled.log", "not a number"),
    ("run.log", "deck_twice.log", "printed 2 times"),
    ("command.log", "command_nan.log", "not a finite time"),
])
def test_garbled_log_fails(tmp_path, log, case, message):
    place(tmp_path, "spec/skew/tt", log, case, 15)
    with pytest.raises(TableError, match=message):
        bench_cpu.run_times(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(TableError, match="no run"):
        bench_cpu.run_times(str(tmp_path))
    with pytest.raises(TableError, match="no such folder"):
        bench_cpu.run_times(str(tmp_path / "absent"))


# ----------------------------------------------------------------------------
# Table and total
# ----------------------------------------------------------------------------

RUNS = [("offset", 20.0, 21.0), ("offset", 17.5, 18.0), ("gain", 30.0, 31.0), ("noise", None, 4.0)]


@pytest.mark.parametrize("runs", [RUNS, RUNS[::-1]])
def test_table_sums_and_puts_longest_cpu_first(runs):
    assert bench_cpu.table(runs) == [
        ("offset", 2, 37.5, 20.0, 39.0, 21.0),
        ("gain", 1, 30.0, 30.0, 31.0, 31.0),
        ("noise", 1, None, None, 4.0, 4.0),
    ]


def test_total_counts_missing_runs():
    assert bench_cpu.total(RUNS) == (67.5, 1)
    assert bench_cpu.total(RUNS[:3]) == (67.5, 0)


def test_budget_lines():
    assert bench_cpu.budget_lines(5400.0, 0, 1500.0) == [
        "CPU of every bench: 90.0 min against 180 min",
        "wall time: 25.0 min against 28 min on 8 cores",
    ]
    assert bench_cpu.budget_lines(5400.0, 3) == [
        "CPU of every bench: missing for 3 runs, at least 90.0 min against 180 min",
    ]


def test_main_prints_the_total(tmp_path, capsys):
    assert bench_cpu.main([str(clean_run(tmp_path)), "--wall", "1260"]) == 0
    lines = capsys.readouterr().out.splitlines()
    total = (DECK_CPU + MODEL_CPU + LOGIC_CPU + FLOW_CPU) / 60
    assert lines[1].split()[:3] == [tmp_path.name, "flow", "1"]
    assert lines[-3].split() == ["total", "4", f"{total * 60:.1f}"]
    assert lines[-2] == f"CPU of every bench: {total:.1f} min against 180 min"
    assert lines[-1] == "wall time: 21.0 min against 28 min on 8 cores"


def test_main_shows_a_missing_time_and_fails(tmp_path, capsys):
    clean_run(tmp_path)
    place(tmp_path, "spec/noise/tt", "run.log", "deck_no_time.log", 15)
    assert bench_cpu.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "missing" in output.out.splitlines()[-2]
    assert "missing for 1 runs" in output.out
    assert "1 runs have no CPU time" in output.err


def test_main_fails_on_a_garbled_log(tmp_path, capsys):
    clean_run(tmp_path)
    place(tmp_path, "spec/skew/tt", "run.log", "deck_garbled.log", 15)
    assert bench_cpu.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_without_folder_fails():
    assert bench_cpu.main([]) == 1


# ----------------------------------------------------------------------------
# Shell times
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, seconds", [
    ("0m0.010000s 0m0.002000s\n1m2.500000s 0m3.250000s\n", 65.762),
    ("0m0.010s 0m0.002s\n0m1.500s 12m0.000s\n", 721.512),
])
def test_shell_times(text, seconds):
    assert bench_cpu.shell_times(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", [
    "",
    "0m1.5s 0m0.2s\n",
    "0m1.5s 0m0.2s\n0m1.5s\n",
    "0m1.5s 0m0.2s\n0m1.5s 0m0.2s\n0m1.5s 0m0.2s\n",
    "0m1.5s 0m0.2s\n1.5 0.2\n",
    "0m1.5s 0m0.2s\n-1m1.5s 0m0.2s\n",
])
def test_garbled_shell_times_fail(text):
    with pytest.raises(TableError):
        bench_cpu.shell_times(text)


def test_times_option(tmp_path, capsys):
    path = tmp_path / "times.log"
    path.write_text("0m0.000000s 0m0.000000s\n0m47.230000s 0m0.580000s\n")
    assert bench_cpu.main(["--times", str(path)]) == 0
    assert capsys.readouterr().out == "cpu_s = 47.81\n"
    assert bench_cpu.main(["--times", str(tmp_path / "absent.log")]) == 1


def test_ngspice_cpu_needs_ngspice():
    with pytest.raises(TableError, match="no ngspice"):
        bench_cpu.ngspice_cpu(os.getpid())
