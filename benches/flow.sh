#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow.sh    stock OpenROAD flow of the encoder, checks and slack
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in make yosys openroad sta /usr/bin/time; do
    command -v "$tool" > /dev/null || { echo "error: missing tool: $tool" >&2; exit 1; }
done

work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$orfs/results/ihp-sg13g2/hubcat_encoder/base
logs=$orfs/logs/ihp-sg13g2/hubcat_encoder/base

# ---------------------------------------------------------------- flow
# Every work folder goes under WORK_HOME, so nothing is written in FLOW_HOME.
# MATCH_CELL_FOOTPRINT is cleared on the command line because the platform
# sets it after the design's settings, and while it is set the resizer
# cannot swap a gate for a stronger one of another width.

if ! /usr/bin/time -f "%e %U %S" -o "$work/flow_time.txt" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        MATCH_CELL_FOOTPRINT=0 NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the OpenROAD flow failed" >&2
    exit 1
fi
read -r wall user system < <(tail -n 1 "$work/flow_time.txt")
echo "flow wall time: ${wall} s, CPU time: $(awk "BEGIN {print $user + $system}") s"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    test -s "$results/$file" || { echo "error: the flow wrote no $file" >&2; exit 1; }
done

# ---------------------------------------------------------------- violations
# Routing DRC and antenna counts come from the router's metrics; placement
# and antennas are checked again on the final database.

python3 - "$logs/5_2_route.json" > "$work/route_counts.txt" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins"):
    print(key, int(metrics[key]))
EOF

FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/checks.tcl" > "$work/checks.log" 2>&1 \
    || { tail -n 20 "$work/checks.log" >&2; echo "error: the final checks failed" >&2; exit 1; }

drc=$(awk '$1 == "detailedroute__route__drc_errors" {print $2}' "$work/route_counts.txt")
route_antenna=$(awk '$1 ~ /antenna/ {total += $2} END {print total + 0}' "$work/route_counts.txt")
placement=$(sed -n 's/^placement_violations = \([0-9]*\)$/\1/p' "$work/checks.log")
antenna=$(sed -n 's/^antenna_violations = \([0-9]*\)$/\1/p' "$work/checks.log")
for figure in drc placement antenna; do
    [ -n "${!figure}" ] || { echo "error: no $figure count was found" >&2; exit 1; }
done
echo "routing DRC: $drc, router antenna: $route_antenna, placement: $placement, final antenna: $antenna"
echo "violations = $(( drc + route_antenna + placement + antenna ))"

# ---------------------------------------------------------------- slack
# Each Liberty corner is timed in its own session, on the routed netlist
# and its extracted parasitics.

setup=
hold=
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/encoder.sdc \
        sta -no_init -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; echo "error: OpenSTA failed at $corner" >&2; exit 1; }
    corner_setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    corner_hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    if [ -z "$corner_setup" ] || [ -z "$corner_hold" ]; then
        echo "error: no slack was read at $corner" >&2
        exit 1
    fi
    echo "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(echo "$corner_setup $setup" | awk '{m = $1; for (k = 2; k <= NF; k++) if ($k < m) m = $k; print m}')
    hold=$(echo "$corner_hold $hold" | awk '{m = $1; for (k = 2; k <= NF; k++) if ($k < m) m = $k; print m}')
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
