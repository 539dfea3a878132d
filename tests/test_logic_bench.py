# ----------------------------------------------------------------------------
# test_logic_bench.py              figures read by the logic run script
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "logic", "run_logic.sh")
TIMES = os.path.join(os.path.dirname(__file__), "..", "tools", "bench_cpu.py")

STUB_LOOP = "module pcc_loop; endmodule\n"
STUB_MODEL = "module front_end_model; endmodule\n"
STUB_PACKAGE = "package gaussian_pkg; endpackage\n"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def bench(name, body):
    return f"module {name};\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n"


def tree(root, loop_bench, reset_test, model=STUB_MODEL):
    """A project tree whose sources print what the test needs."""
    files = {
        "rtl/pcc_loop.sv": STUB_LOOP,
        "model/gaussian_pkg.sv": STUB_PACKAGE,
        "model/front_end.sv": model,
        "tests/logic/loop_bench.sv": loop_bench,
        "tests/logic/reset_test.sv": reset_test,
    }
    for path, text in files.items():
        if text is None:
            continue
        os.makedirs(os.path.join(root, os.path.dirname(path)), exist_ok=True)
        with open(os.path.join(root, path), "w") as handle:
            handle.write(text)
    shutil.copy(SCRIPT, os.path.join(root, "tests", "logic", "run_logic.sh"))
    os.makedirs(os.path.join(root, "tools"), exist_ok=True)
    shutil.copy(TIMES, os.path.join(root, "tools", "bench_cpu.py"))
    return root


def run(root, *args):
    return subprocess.run(["sh", "tests/logic/run_logic.sh", *args], cwd=root,
                          capture_output=True, text=True, timeout=120)


GOOD_BENCH = bench("loop_bench", '    $display("failures = 3");')
GOOD_RESET = bench("reset_test", '    $display("unknown_outputs = 12");')


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_pass_through(tmp_path):
    result = run(tree(tmp_path, GOOD_BENCH, GOOD_RESET), str(tmp_path / "work"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["failures = 3", "unknown_outputs = 12"]
    assert len(lines) == 3 and re.fullmatch(r"cpu_s = \d+\.\d\d", lines[2])


def test_cpu_time_counts_the_simulator(tmp_path):
    busy = bench("loop_bench", "    integer count = 0;\n    repeat (20000000) count = count + 1;\n"
                               '    $display("failures = %0d", count - 20000000);')
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run(tree(tmp_path, busy, GOOD_RESET), str(tmp_path / "work"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0, result.stderr
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    printed = float(result.stdout.splitlines()[-1].split("=")[1])
    assert spent > 1.0
    assert printed == pytest.approx(spent, rel=0.2)


@pytest.mark.parametrize("body", [
    '    $display("runs = 4");',
    '    $display("failures = x");',
    '    $display("failures = -1");',
    '    $display("failures = 0");\n    $display("failures = 0");',
])
def test_missing_or_garbled_figure_fails(tmp_path, body):
    result = run(tree(tmp_path, bench("loop_bench", body), GOOD_RESET), str(tmp_path / "work"))
    assert result.returncode != 0
    assert "failures" in result.stderr


def test_missing_reset_figure_fails(tmp_path):
    reset = bench("reset_test", '    $display("unknown = 0");')
    result = run(tree(tmp_path, GOOD_BENCH, reset), str(tmp_path / "work"))
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr


# ----------------------------------------------------------------------------
# Sources, compile and run
# ----------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    result = run(tree(tmp_path, GOOD_BENCH, GOOD_RESET, model=None), str(tmp_path / "work"))
    assert result.returncode != 0
    assert "model/front_end.sv" in result.stderr


def test_compile_error_fails(tmp_path):
    broken = GOOD_BENCH.replace("initial begin", "initial begn")
    result = run(tree(tmp_path, broken, GOOD_RESET), str(tmp_path / "work"))
    assert result.returncode != 0
    assert "did not compile" in result.stderr


def test_simulation_error_fails(tmp_path):
    fatal = bench("loop_bench", '    $fatal(1, "stopped");\n    $display("failures = 0");')
    result = run(tree(tmp_path, fatal, GOOD_RESET), str(tmp_path / "work"))
    assert result.returncode != 0


def test_missing_work_folder_argument_fails(tmp_path):
    result = run(tree(tmp_path, GOOD_BENCH, GOOD_RESET))
    assert result.returncode != 0
    assert "usage" in result.stderr
