#!/usr/bin/env bash
# Ricora counter logic test
#
# Usage: tests/logic/run.sh [BUILD_FOLDER] [figures]
# Runs the Icarus reset test, then builds and runs the Verilator test.
# Prints reset_unknowns and bench_failures as figures, then one closing line.

set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="${1:-$root/build/logic}"
mkdir -p "$build"
counter_source="$root/rtl/ricora_counter.sv"
here="$root/tests/logic"

# Icarus reset test
echo "logic test: Icarus reset test"
reset_unknowns=""
if iverilog -g2012 -o "$build/counter_reset_tb.vvp" "$counter_source" "$here/counter_reset_tb.sv"; then
    vvp -n "$build/counter_reset_tb.vvp" | tee "$build/counter_reset.log"
    if [ "${PIPESTATUS[0]}" -eq 0 ]; then
        line="$(grep -E '^reset_unknowns = [0-9]+$' "$build/counter_reset.log" | tail -n 1)"
        [ -n "$line" ] && reset_unknowns="${line##* }"
    fi
fi
if [ "$reset_unknowns" = "0" ]; then
    echo "case outputs known after reset (Icarus): pass"
else
    echo "case outputs known after reset (Icarus): FAIL"
fi

# Verilator build
echo "logic test: building the Verilator test in $build"
if ! verilator --cc --exe --build -j 1 -Wall -Wno-fatal -sv --top-module ricora_counter \
    --Mdir "$build/obj_dir" -o counter_test \
    -CFLAGS "-O2 -std=c++17" \
    "$counter_source" "$here/counter_test.cpp" >"$build/verilator_build.log" 2>&1; then
    cat "$build/verilator_build.log"
    echo "logic test: the Verilator build failed"
    echo "0 passed, 1 failed"
    exit 1
fi

# Verilator test
"$build/obj_dir/counter_test" | tee "$build/counter_test.log"
status=${PIPESTATUS[0]}
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/counter_test.log" | tail -n 1)"
if [ -z "$summary" ]; then
    echo "logic test: the Verilator test printed no summary"
    echo "0 passed, 1 failed"
    exit 1
fi
passed="${summary%% passed*}"
failed="${summary#*, }"
failed="${failed%% failed}"
if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    failed=1
fi

# Figures and closing line
echo "bench_failures = $failed"
if [ -n "$reset_unknowns" ]; then
    echo "reset_unknowns = $reset_unknowns"
else
    echo "logic test: error: the Icarus reset test did not run"
fi
if [ "$reset_unknowns" = "0" ]; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi
echo "$passed passed, $failed failed"

# As a sign-off bench (second argument "figures") the figures are the verdict, so only a test
# that could not run fails the command.
if [ "${2:-}" = "figures" ] && [ -n "$reset_unknowns" ]; then
    exit 0
fi
[ "$failed" -eq 0 ]
