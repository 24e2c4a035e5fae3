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

# BENCH TESTS
stage bench_tests bash -c 'tclsh tests/all.tcl 2>&1 | tee build/test/bench_tests.out; exit ${PIPESTATUS[0]}'
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/test/bench_tests.out | tail -1)
if [ -n "$line" ]; then
    passed=$(( passed + $(echo "$line" | cut -d' ' -f1) ))
    failed=$(( failed + $(echo "$line" | cut -d' ' -f3) ))
else
    echo "bench tests printed no count line"
    failed=$(( failed + 1 ))
fi

# TRIM UNIT LENGTHS
# signoff's LVS holds resistor sizes to 1% after merging the series units, while one unit is 1.55% of R(16).
# trim_lengths fails unless every unit of the extracted trim is at the design length.
if stage trim_lengths bash -c 'signoff extract signoff/wmf_ref.toml wmf_trim > build/test/extract.out 2>&1 &&
        tclsh tools/trim_lengths.tcl build/extracted/wmf_trim.spice cells/wmf_ref/design.tcl'; then
    passed=$(( passed + 1 ))
else
    failed=$(( failed + 1 ))
fi

# SIGN-OFF
# SIGNOFF OPEN exits 0: what failed is all on signoff/pending.
if stage signoff signoff run signoff/wmf_ref.toml; then
    passed=$(( passed + 1 ))
else
    failed=$(( failed + 1 ))
fi

echo "$passed passed, $failed failed" | tee "$counts"
[ "$failed" -eq 0 ]
