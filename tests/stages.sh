#!/bin/bash
# Runs every test stage of `make test`, times each, and writes the counts to build/test/counts.
set -u
mkdir -p build/test
counts=build/test/counts
: > "$counts"
passed=0
failed=0

stage() {
    local name=$1
    shift
    local start=$(date +%s)
    "$@"
    local status=$?
    local seconds=$(( $(date +%s) - start ))
    echo "stage $name: ${seconds} s, exit $status" | tee -a build/test/stages
    return $status
}

: > build/test/stages

# Adds the last `N passed, N failed` line of a suite's output to the counts; a suite without one is a failure
add_counts() {
    local line
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$1" | tail -1)
    if [ -n "$line" ]; then
        passed=$(( passed + $(echo "$line" | cut -d' ' -f1) ))
        failed=$(( failed + $(echo "$line" | cut -d' ' -f3) ))
    else
        echo "$2 printed no count line"
        failed=$(( failed + 1 ))
    fi
}

# NETLISTS AND LAYOUTS
if stage build make schematic rebuilt layout model; then
    passed=$(( passed + 1 ))
else
    failed=$(( failed + 1 ))
fi

# BENCH TESTS
stage bench_tests bash -c 'tclsh tests/all.tcl 2>&1 | tee build/test/bench_tests.out; exit ${PIPESTATUS[0]}'
add_counts build/test/bench_tests.out "bench tests"

# TRIM UNIT LENGTHS
# signoff's LVS holds resistor sizes to 1% after merging the series units, while one unit is 1.55% of R(16).
# trim_lengths fails unless every unit of the extracted trim is at the design length.
if stage trim_lengths bash -c 'signoff extract signoff/wmf_ref.toml wmf_trim > build/test/extract.out 2>&1 &&
        tclsh tools/trim_lengths.tcl build/extracted/wmf_trim.spice cells/wmf_ref/design.tcl'; then
    passed=$(( passed + 1 ))
else
    failed=$(( failed + 1 ))
fi

# LAYOUT CHECK
# Centroids, dummies and guard rings of the arrays of design.tcl (tools/layout_check), on the GDS of
# every laid-out cell, one count each; our own check, so not part of signoff.
for cell in wmf_core wmf_trim wmf_sink wmf_ref; do
    if stage "layout_check_$cell" bash -c "\$PYTHON_EXE tools/layout_check build/$cell/$cell.gds cells/wmf_ref/design.tcl cells \
            > build/test/layout_check_$cell.out 2>&1; status=\$?; cat build/test/layout_check_$cell.out; exit \$status"; then
        passed=$(( passed + 1 ))
    else
        failed=$(( failed + 1 ))
    fi
done

# The check's own tests, on cases that they draw and on the DR14 fault
stage layout_check_tests bash -c '$PYTHON_EXE tests/layout_check_test.py 2>&1 | tee build/test/layout_check_tests.out; exit ${PIPESTATUS[0]}'
add_counts build/test/layout_check_tests.out "layout check tests"

# DATASHEET
# The generator's tests on tests/cases/datasheet_*, the symbol's pin order and the xschem testbench
stage datasheet_tests bash -c '$PYTHON_EXE tests/datasheet_test.py 2>&1 | tee build/test/datasheet_tests.out; exit ${PIPESTATUS[0]}'
add_counts build/test/datasheet_tests.out "datasheet tests"

# SIGN-OFF
# SIGNOFF OPEN exits 0: what failed is all on signoff/pending.
if stage signoff_wmf_ref signoff run signoff/wmf_ref.toml; then
    passed=$(( passed + 1 ))
else
    failed=$(( failed + 1 ))
fi

# Each stage against the plan's budget; a benchmark, which gates nothing
tclsh tools/ci_budget.tcl build/test/stages build/signoff/wmf_ref/report.json || echo "ci_budget could not read this run"

echo "$passed passed, $failed failed" | tee "$counts"
[ "$failed" -eq 0 ]
