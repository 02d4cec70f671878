#!/usr/bin/env bash
# Controller co-simulation block check in ngspice
set -euo pipefail

root=$(pwd)
out=build/tests/controller_io
mkdir -p "$out"

# start-up file with the kit's models and standard cells
python3 - > "$out/.spiceinit" <<'PY'
import os, sys
sys.path.insert(0, "tools")
import trim_search
cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice")
print(trim_search.spiceinit_text() + f"setcs sourcepath = ( $sourcepath {cells} )")
PY

# run the check with the project root filled in
sed "s#\$ROOT#$root#g" tests/controller_io_check.sp > "$out/check.sp"
echo "controller_io check: running ngspice"
(cd "$out" && ngspice -b check.sp > check.log 2>&1) || { tail -20 "$out/check.log"; echo "controller_io check failed" >&2; exit 1; }
grep -E "^(check_failures|figure|aux_start|lead_ns|ph_a|cmp_clk|clock_to|disabled)" "$out/check.log"
