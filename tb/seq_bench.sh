#!/usr/bin/env bash
# Wake sequencer testbench and reset test in Icarus
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
rtl="$root/rtl/wake_sequencer.sv"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "seq_bench: $tool is not on PATH" >&2
        exit 2
    fi
done

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# Compile and run one bench, keeping its log
run_bench() {
    local name="$1" source="$2"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$source" "$rtl" 2>"$work/$name.compile"; then
        cat "$work/$name.compile" >&2
        echo "seq_bench: $name does not compile" >&2
        exit 2
    fi
    if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "seq_bench: $name simulation crashed" >&2
        exit 2
    fi
    grep -v '^TOTAL ' "$work/$name.log" | grep -v '\$finish called'
}

# Pull one total out of a log; a missing total is an error
total() {
    local name="$1" key="$2" value
    value="$(sed -n "s/^TOTAL $key \([0-9][0-9]*\)\$/\1/p" "$work/$name.log" | tail -n 1)"
    if [ -z "$value" ]; then
        echo "seq_bench: $name printed no $key total" >&2
        exit 2
    fi
    echo "$value"
}

run_bench bench "$root/tb/wake_sequencer_tb.sv"
run_bench reset "$root/tb/wake_sequencer_reset_tb.sv"

failures="$(total bench failures)" || exit 2
unknown="$(total reset unknown_outputs)" || exit 2

echo "failures = $failures"
echo "unknown_outputs = $unknown"
