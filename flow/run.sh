#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$(realpath "$SIGNOFF_DIR")/flow
else
    work=$root/build/flow
fi
export QBPF_ROOT=$root
export QCTL_SDC=$root/flow/qctl.sdc
export NUM_CORES=${NUM_CORES:-2}

for tool in openroad yosys make; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no Makefile" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the stock flow closes qctl's 100 MHz clock, the clock of the mixed-signal code walk
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/qctl/base
reports=$work/reports/ihp-sg13g2/qctl/base
logs=$work/logs/ihp-sg13g2/qctl/base
export RESULTS_DIR=$results
export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2

# timing of the routed netlist, one corner at a time
for corner in slow fast; do
    QCTL_CORNER=$corner openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "report_$corner.log" 2>&1 || {
        cat "report_$corner.log" >&2
        echo "flow: timing report at $corner failed" >&2
        exit 1
    }
done

# violations, slack and the cells at the q ports
python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.log" report_slow.log report_fast.log
