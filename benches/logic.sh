#!/usr/bin/env bash
# Controller benches in Icarus
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# Each bench stops with a non-zero status when a check fails. Its status is only reported,
# so that the figure lines still come out, and grep stops the script when a line is missing.

# build and run the reset test
echo "logic: reset test" >&2
iverilog -g2012 -Wall -o "$out/controller_reset_tb.vvp" rtl/controller.sv tests/controller_reset_tb.sv
vvp -n "$out/controller_reset_tb.vvp" > "$out/reset.log" || echo "logic: reset test exited with status $?" >&2
grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset.log"

# build and run the self-checking controller bench
echo "logic: controller bench" >&2
iverilog -g2012 -Wall -o "$out/controller_tb.vvp" rtl/controller.sv tests/controller_tb.sv
vvp -n "$out/controller_tb.vvp" > "$out/controller.log" || echo "logic: controller bench exited with status $?" >&2
grep -E '^failures = [0-9]+$' "$out/controller.log" | sed 's/^failures/controller_failures/'

# build and run the controller with the pump model
echo "logic: controller and pump model bench" >&2
iverilog -g2012 -Wall -o "$out/logic_model_tb.vvp" rtl/controller.sv model/boostpump_model.sv tests/logic_model_tb.sv
vvp -n "$out/logic_model_tb.vvp" > "$out/logic_model.log" || echo "logic: model bench exited with status $?" >&2
grep -E '^failures = [0-9]+$' "$out/logic_model.log"

# report the CPU time of all three benches
times > "$out/times.log"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, k, /[ms]/); printf "cpu_s = %.2f\n", u[1] * 60 + u[2] + k[1] * 60 + k[2] }' "$out/times.log"
