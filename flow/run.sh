#!/usr/bin/env bash
# Controller through the OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$work/flow.log"

# Run the flow from synthesis to the final design
# The flow runs inside the work folder, because some steps write to the current folder.
cd "$work"
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! "${flow[@]}" "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: $stage failed, log in $work/flow.log" >&2
    exit 1
  fi
done

# Ask the flow for its folders and libraries
"${flow[@]}" print-RESULTS_DIR print-LOG_DIR print-SDC_FILE \
  print-SLOW_LIB_FILES print-FAST_LIB_FILES print-TYP_LIB_FILES > "$work/vars.log"
setting() {
  local value
  value=$(sed -n "s/^$1: //p" "$work/vars.log")
  [[ -n $value ]] || { echo "flow: no $1 from the flow" >&2; exit 1; }
  echo "$value"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
sdc=$(setting SDC_FILE)
for file in "$results/6_final.odb" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
  [[ -s $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Read the violations of the last detailed-route pass
# The log and the flow's metrics must agree, so a pass cut short cannot read as clean.
violations=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 \
  | sed -E 's/.*Number of violations = ([0-9]+).*/\1/' || true)
metric=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$logs/5_2_route.json" \
  | sed -E 's/.*: *//' || true)
if [[ ! $violations =~ ^[0-9]+$ || $violations != "$metric" ]]; then
  echo "flow: no agreed violation count in 5_2_route.log and 5_2_route.json" >&2
  exit 1
fi
echo "flow: $violations routing violations" >&2

# Time the design at each corner alone, and power at the typical one
declare -A figure
for corner in slow fast typ; do
  echo "flow: timing at the $corner corner" >&2
  libraries=$(setting "${corner^^}_LIB_FILES")
  log="$work/timing_$corner.log"
  if ! RESULTS_DIR="$results" SDC_FILE="$sdc" TIMING_CORNER="$corner" \
      TIMING_LIBS="$libraries" openroad -no_init -no_splash -exit "$project/flow/signoff_timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow: timing at the $corner corner failed, log in $log" >&2
    exit 1
  fi
  for name in setup_slack_ns hold_slack_ns power_uw cells cell_area_um2; do
    value=$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$log")
    [[ -n $value ]] || { echo "flow: no $name in $log" >&2; exit 1; }
    figure[$corner.$name]=$value
  done
  echo "flow: $corner setup ${figure[$corner.setup_slack_ns]} ns, hold ${figure[$corner.hold_slack_ns]} ns" >&2
done
echo "flow: ${figure[typ.cells]} cells, ${figure[typ.cell_area_um2]} um2" >&2

# Print the figures
minimum() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "route_violations = $violations"
echo "setup_slack_ns = $(minimum "${figure[slow.setup_slack_ns]}" "${figure[fast.setup_slack_ns]}")"
echo "hold_slack_ns = $(minimum "${figure[slow.hold_slack_ns]}" "${figure[fast.hold_slack_ns]}")"
echo "power_uw = ${figure[typ.power_uw]}"

# Report the CPU time of the shell and every child
times > "$work/times.log"
awk '{ for (i = 1; i <= 2; i++) { split($i, t, /[ms]/); total += t[1] * 60 + t[2] } }
     END { printf "cpu_s = %.1f\n", total }' "$work/times.log"
