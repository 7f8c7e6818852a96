#!/bin/sh
# -----------------------------------------------------------------------------
# run.sh  build and run the logic testbenches in Icarus
# -----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic"
mkdir -p "$out"
cd "$root"

passed=0
failed=0

# A testbench that does not build or does not print its tally counts as one failure.
run_bench() {
    name=$1
    shift
    log="$out/$name.log"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$log" 2>&1; then
        cat "$log"
        echo "$name: build failed"
        failed=$((failed + 1))
        return
    fi
    vvp -n "$out/$name.vvp" +logic_log="$out/$name.logic.log" >> "$log" 2>&1
    grep -E '^(FAIL|pass) ' "$log"
    tally=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$tally" ]; then
        tail -n 20 "$log"
        echo "$name: no tally printed"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + $(echo "$tally" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$tally" | cut -d' ' -f3)))
    grep -E '^reset_unknowns = ' "$log"
}

run_bench waspcal_digital_tb \
    rtl/*.sv tests/logic/pipeline_standin.sv tests/logic/waspcal_digital_tb.sv

run_bench waspcal_cosim_tb \
    rtl/*.sv benches/cosim/waspcal_cosim.sv tests/logic/pipeline_standin.sv tests/logic/waspcal_cosim_tb.sv

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
