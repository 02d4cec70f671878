# Planted circuit faults that did not fail their rows

## What was seen

Two first tries at the planted circuit faults did not turn a met row into a missed one. Every run
in this note was made with `signoff sim` on a patched copy of the work before commit 100d263, with
the extracted core.

1. C2 drawn 16 um on a side instead of 40 um, at the same corner of the cell, for the settling row.
   The model bench stopped at both corners tried (tt and ss_cold, 2.6 V range) with "Timestep too
   small" in the operating point of its block run. The extracted netlist showed both C2 plates
   connected to new nets (net_10_4_36_m5, net_n27_6_36_m5) and not to pl2a and pl2b.
2. The last C1 plate buffer of branch A typed 3.2 um wide instead of 32 um, and then the main phase
   driver instanced with k=0.1, for the open-loop row. The open-loop output at ss_cold was 2.827 V and
   2.850 V, above the 2.8 V limit and above the 2.837 V of the correct circuit in the second case.

## Cause

1. The plate connections reach the 40 um capacitor at its far edges (TopMetal1 at x = 26.4 to 31.4 um
   and Metal5 at x = 48.1 um and above), and a 16 um square at the same corner touches neither. The
   plates floated, so the fault made a broken netlist, not a weak pump, and a crash is no catch.
2. At 10 uA the output switches carry about 0.25 pC per transfer, and a plate that moves in 10 ns
   instead of 1 ns still completes its swing within the 25 ns half cycle. The open-loop output at
   light load depends on the swing and the top-plate loss, not on the edge speed.

## Fix

1. The fault draws C2 18 um on a side at x = 31 um, so it still overlaps both plate connections
   (both C2 nets in the extracted netlist read n2a/pl2a and n2b/pl2b). The model bench then gave
   settling of at least 11.9 us at tt and ss_cold in the 2.6 V range, with the output stuck below
   the band (model, from block runs with the extracted core; `signoff sim signoff/boostpump.toml
   model --corner tt,ss_cold --at range_sel=1` on a patched copy of the work before commit
   100d263). The CI run of commit baff186 caught it the same way.
2. The fault swaps the two main precharge gates on the pump core instance, so each stage-1 node is
   precharged while its own plate is high. The open-loop output fell to 2.384 V at tt and 2.410 V at
   ss_cold (whole circuit with the extracted core, `signoff sim signoff/boostpump.toml openloop
   --corner tt,ss_cold` on a patched copy of the work before commit 100d263). The CI run of commit
   baff186 caught it with 2.346 to 2.410 V over the three corners.
