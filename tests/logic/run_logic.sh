#!/bin/sh
# ----------------------------------------------------------------------------
# run_logic.sh                 loop bench and reset test in Icarus
# ----------------------------------------------------------------------------
# Run from the project's root. Only the two figures and the CPU time go to
# stdout, and every log stays in the work folder.

set -u

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: tests/logic/run_logic.sh WORK_FOLDER"
work=$1

# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done

loop=rtl/pcc_loop.sv
random=model/gaussian_pkg.sv
model=model/front_end.sv
bench=tests/logic/loop_bench.sv
reset=tests/logic/reset_test.sv

for source in "$loop" "$random" "$model" "$bench" "$reset"; do
    [ -f "$source" ] || fail "$source not found (run from the project's root)"
done

mkdir -p "$work" || fail "cannot make $work"

# ----------------------------------------------------------------------------
# Compile, run and read one figure
# ----------------------------------------------------------------------------
# Icarus reports an unsupported construct as "sorry" and may still build, so
# that counts as a failed compile.

run() {
    name=$1
    figure=$2
    shift 2

    rm -f "$work/$name.vvp" "$work/$name.log"
    if ! iverilog -g2012 -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1 \
        || grep -qi "sorry" "$work/$name.compile.log"; then
        cat "$work/$name.compile.log" >&2
        fail "$name did not compile"
    fi

    start=$(date +%s)
    if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log" >&2
        fail "$name failed, log in $work/$name.log"
    fi
    echo "run_logic: $name ran in $(( $(date +%s) - start )) s, log in $work/$name.log" >&2

    lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log")
    if [ "$lines" -ne 1 ]; then
        tail -n 20 "$work/$name.log" >&2
        fail "$name printed $lines lines of '$figure = N', one expected"
    fi
    grep -E "^$figure = [0-9]+$" "$work/$name.log"
}

run loop_bench failures "$bench" "$random" "$model" "$loop"
run reset_test unknown_outputs "$reset" "$loop"

# ----------------------------------------------------------------------------
# CPU time of the shell and of every process it waited for
# ----------------------------------------------------------------------------
# times writes to a file because in a pipe or a command substitution it
# would run in a subshell, whose counts start from zero.

times >"$work/times.log"
python3 tools/bench_cpu.py --times "$work/times.log" || fail "no CPU time from $work/times.log"
