#!/usr/bin/env bash
# THURA control place and route

set -euo pipefail

out=${1:-build/control_flow}
root=$(pwd)
work="$root/$out/orfs"
inputs=(rtl/thura_control.sv flow/control/config.mk flow/control/constraint.sdc
        flow/control/tracks.tcl flow/control/fastroute.tcl flow/control/pre_cts.tcl
        flow/control/post_cts.tcl scripts/control_loads.tcl)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "control_flow: FLOW_HOME must name the OpenROAD flow scripts' flow folder" >&2
    exit 1
fi
for file in "${inputs[@]}"; do
    if [ ! -f "$file" ]; then
        echo "control_flow: no $file; run from the project's root" >&2
        exit 1
    fi
done

# Start from an empty work folder, so that no old stage is reused
rm -rf "$work" "$out/routed.sha256" "$out/routed_delays.txt"
mkdir -p "$work"

# Run the stock flow to the final database, netlist and SPEF
# One thread keeps the run within its CPU share.
echo "control_flow: running the flow in $work, about 1.5 minutes; log in $out/orfs.log"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/control/config.mk" WORK_HOME="$work" \
        CONTROL_ROOT="$root" NUM_CORES=1 finish > "$out/orfs.log" 2>&1; then
    tail -n 40 "$out/orfs.log" >&2
    echo "control_flow: the flow failed; see $out/orfs.log" >&2
    exit 1
fi
echo "control_flow: flow done in $(( $(date +%s) - start )) s"

# Record what was routed, so that a stale layout is refused
sha256sum "${inputs[@]}" > "$out/routed.sha256"

# Time the routed netlist at both corners and write the output delays
python3 scripts/control_flow_check.py --flow "$out" --delays "$out/routed_delays.txt"
