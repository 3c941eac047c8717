#!/bin/bash
# Sequencer benches in Icarus
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/work/sequencer/bench}
mkdir -p "$out"
cd "$root" || exit 1

status=0

# Run the sequencer bench with the column model on its phases
bench_sources=(tests/rtl/phase_table.sv rtl/sequencer.sv tests/rtl/sequencer_tb.sv model/column_model.sv tests/rtl/column_model_check.sv)
bench_arguments=(+parameters="$root/tests/cases/sequencer_model.params")

# Compile, run and read one bench's summary
run_bench() {
    local name=$1 summary=$2
    shift 2
    local log="$out/$name.log"
    if ! iverilog -g2012 -Wall -s "$name" -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "error: $name does not compile"
        status=1
        return
    fi
    if ! vvp -n "$out/$name.vvp" "${bench_arguments[@]}" >"$log" 2>&1; then
        tail -n 20 "$log"
        echo "error: $name stopped with an error"
        status=1
    fi
    grep '^FAIL' "$log"
    local line
    line=$(grep -E "^$summary = [0-9]+$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "error: $name printed no '$summary = N' line"
        status=1
        return
    fi
    echo "$line"
}

run_bench sequencer_tb failures "${bench_sources[@]}"
bench_arguments=()
run_bench sequencer_reset_tb reset_unknown rtl/sequencer.sv tests/rtl/sequencer_reset_tb.sv

exit $status
