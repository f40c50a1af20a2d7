#!/usr/bin/env bash
# Wake sequencer from its RTL to the routed, filled and timed layout, in build/flow
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
log="$work/flow.log"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at the stock flow" >&2
    exit 2
fi

# Fresh start from the RTL every time, so no stale stage is reused.
rm -rf "$work"
mkdir -p "$work"

# The flow runs from inside build/flow, because some steps write to the working directory.
# The calling make's flags are dropped, so that no variable given to it reaches the flow.
start=$(date +%s)
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish) >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: the stock flow stopped, see $log" >&2
    exit 1
fi
echo "$(( $(date +%s) - start ))" >"$work/elapsed_s"
