#!/usr/bin/env bash
# Routes burst_controller with the kit's OpenROAD flow into the folder $1, then times the routed design.
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
[ $# -eq 1 ] || { echo "usage: flow/run.sh FOLDER" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

rm -rf "$work"/{results,logs,reports,objects}
results=$work/results/ihp-sg13g2/burst_controller/base
reports=$work/reports/ihp-sg13g2/burst_controller/base
logs=$work/logs/ihp-sg13g2/burst_controller/base

# stock flow up to the final netlist and SPEF, without the GDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=1 \
    "$results/6_final.v" >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# routing violations, from the report and the router's last count, which must agree
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "flow: no detailed routing report $drc" >&2; exit 1; }
violations=$(grep -c '^violation type' "$drc" || true)
counted=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$counted" ] || { echo "flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }
[ "$counted" = "$violations" ] || { echo "flow: $drc lists $violations violations, the router counted $counted" >&2; exit 1; }
echo "route_violations = $violations"

# sign-off timing, one Liberty corner at a time
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/${liberty[$corner]} RESULTS=$results SDC=$flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
  for check in setup hold; do
    slack=$(awk -v key="${check}_slack" '$1 == key { print $2 }' "$work/sta_$corner.log")
    [[ $slack =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: no $check slack in $work/sta_$corner.log" >&2; exit 1; }
    echo "${check}_slack_${corner}_ns = $slack"
  done
done
