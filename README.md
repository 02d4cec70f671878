# Boost pump for IHP SG13G2

This IP is a regulated two-stage charge pump for the transfer-gate and reset drivers of an image
sensor. From a 1.2 V rail (1.14 to 1.32 V) it delivers 2.0 V or 2.6 V, chosen by the RANGE pin and
trimmed by a 4-bit code, at 10 uA into 50 pF, from -20 to 85 C.

The pump has two branches of two stages with flying capacitors of 6.0 pF (C1) and 2.4 pF (C2).
Every charge-transfer switch is an sg13_hv PMOS with no threshold lost at the output. The stage-2
input switch and the output switch of each branch are driven by control inverters: the input switch's
gate falls to the partner's precharge gate, 0 V during the refill, and the output switch's gate falls
to its own N1, which sits at VDD while its N2 is boosted. A smaller auxiliary pump of the same form
runs on the same phases and holds the n-well of every main switch at the matching node of its own
cycle, and each auxiliary switch has a well held at its higher terminal. While the pump is disabled
VWELL is not held above a charged VOUT, so the output switches' well junctions are then forward
biased (datasheet, Enable and disable). A bootstrapped precharge sets the stage-1 nodes to VDD. A rhigh divider and a
clocked comparator close the loop by skipping pump cycles, and a SystemVerilog controller makes the
phases from an 80 MHz clock.

```
          VDD                                                      VOUT ──┬── 50 pF, 10 uA
           │   ┌──────────────── pump_core ───────────────────┐      │      │
 CLK ─────►│   │ precharge ─► C1 A/B ─► C2 A/B ─► output sw ──┼──────┘   divider ◄── RANGE, TRIM[3:0]
 RST_N ───►│   │ aux pump (same form) ─► switch wells, VWELL  │             │ tap
 EN ──────►│   └──────▲──────────────────────▲────────────────┘             ▼
 RANGE ───►│ controller│ 4 plates, precharge  │ 4 aux plates        comparator ◄── VREF 0.6 V
           │   (SV) ──►phase_driver (main) ───┘ phase_driver (aux)     ▲    │ DEC
           │     ▲ CMP_CLK ────────────────────────────────────────────┘    │
           └─────┴──────────────────────────────────────────── DEC ◄────────┘
```

## Results

The datasheet (doc/datasheet.rst) lists every row of the specification with its limit. The figures
below come from one `.ci/run` on a clean clone of commit 5328311 on this machine (8 cores, 3,178 s
and 21,145 CPU s in all, with the fourth corner ff_cold): the benches of `signoff run
signoff/boostpump.toml`, whose whole-circuit benches simulate the drawn pump core from its
extracted netlist, and `signoff run signoff/pump_core.toml` for the core alone. That run exited 0
with SIGNOFF OPEN for the whole pump: every row that it missed stands in `signoff/pending`. One
steady run (ff_cold, 2.0 V range) was stopped by ngspice and ran through when run again with half
the step cap, and two of the 200 trim searches ran one search step again with a shorter step
(design failure note on the step cap). Limits are the specification's; rows marked "own" are the
project's own. The schematic core was not simulated on this circuit.

| Figure | tt | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Start-up error over two limit cycles, 2.0 / 2.6 V range | 0.40 / 0.09 % | 0.96 / 0.68 % | 0.17 / 0.50 % | 0.15 / 0.44 % | at most 3 % |
| Settling into 3 % from enable, 2.0 / 2.6 V range, model | 1.53 / 1.93 us | 1.93 / 2.51 us | 1.21 / 1.46 us | 1.27 / 1.48 us | at most 10 us |
| Steady error after trim, 2.0 / 2.6 V range | 0.30 / 0.28 % | 0.96 / 0.55 % | 0.02 / 0.43 % | 0.08 / 0.56 % | at most 3 % |
| Ripple, worst limit cycle of the steady window, 2.0 / 2.6 V range | 47 / 46 mV | 37 / 55 mV | 65 / 81 mV | 69 / 78 mV | at most 160 mV |
| Open-loop output at 10 uA and 1.14 V, whole circuit | 2.938 V | 2.897 V | 2.953 V | 2.974 V | at least 2.8 V |
| Open-loop output of the core alone | 2.950 V | 2.908 V | 2.973 V | 2.993 V | at least 2.8 V |
| Largest hv terminal pair, start-up / steady | 2.883 / 2.301 V | 2.762 / 2.431 V | 3.187 / 2.561 V | 3.228 / 2.628 V | at most 3.3 V |
| Largest hv terminal pair from a 200 ns or 1 us disable with VOUT charged to 1 us after the re-enable, 2.6 V range (own) | 2.632 V | 2.672 V | 2.623 V | 2.616 V | at most 3.3 V |
| Largest lv pair of the project's own blocks, start-up (own) | 1.249 V | 1.217 V | 1.375 V | 1.375 V | at most 1.32 V (open) |
| Lone kit buffer and inverter on a 0.1 ns edge | 1.238 V | 1.201 V | 1.346 V | 1.351 V | reported |
| Analog supply power, 2.6 V range | 98.8 uW | | | | at most 130 uW |
| Threshold after trim, 25 mismatch samples, both ranges | 0.31 to 1.54 % | 0.46 to 1.79 % | 0.38 to 1.73 % | 0.16 to 1.51 % | at most 3 % |
| PMOS well forward bias, start-up after the ramp / steady (own) | 0.88 / 0.38 V | 0.93 / 0.36 V | 0.86 / 0.49 V | 0.98 / 0.44 V | at most 0.4 V (open) |
| Comparator delay from CMP_CLK on 1 mV steps (own) | 3.71 ns | 3.99 ns | 3.89 ns | 2.91 ns | at most 4.2 ns |

The start-up bench in the 2.6 V range disables the pump for 200 ns and then for 1 us while it
regulates, before the disable that empties VOUT, so its hv row also covers a re-enable with VOUT
charged. The worst open-loop output is 2.897 V at ss_cold, 97 mV above its limit, and every open-loop
run's last two windows agreed within 1.1 mV. The three planted faults of `signoff/boostpump.toml` and
the layout fault of `signoff/pump_core.toml` were caught, and the core alone signed off (SIGNOFF
PASS). The rows that are not met are described in `signoff/pending` and in the design failure notes
in doc/failures. CI prints the CPU time of each bench. In that run each start-up run took 622 to 748
CPU s in the 2.0 V range and 1,044 to 1,163 s in the 2.6 V range, and each steady run with its block
run for the model 597 to 636 s, 936 s for the one that was run again.

## Drawn core

![pump_core](doc/layout.png)

`layout/pump_core.py` draws the main and auxiliary pump in one cell of 134.8 um by 228.7 um, with
the two branches of each pump mirrored about the vertical axis and the capacitors of each pair side by
side. In the CI run above the core has no error in the kit's KLayout DRC (density and antenna rules
aside), matches its schematic in signoff's LVS, and has no violation of LU.b and the wide-line spacing
rules in the project's own script (`make rules`). A planted layout fault (a Metal5 stub from each C2
plate to its C1 plate, `tests/faults/plate_short.patch`) is caught by LVS.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
Icarus Verilog 13, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under
`$FLOW_HOME` with the ihp-sg13g2 platform, Python 3 with NumPy and Matplotlib (Debian's
python3-numpy and python3-matplotlib, which `.ci/run` installs), and `signoff`, the project's
sign-off command. The last line that `signoff run` prints is its verdict,
and only SIGNOFF PASS is signed off.

Run the start-up bench at the typical corner:

```
make startup CORNER=tt
```

On a fresh clone it first installs the Debian packages that it needs, builds the controller for
co-simulation and draws the pump core, printing each step. It runs both ranges and prints every
figure and row. Its exit status is that of `signoff sim`, which is non-zero while any row at that
corner is missed, including the project's own rows that stand in `signoff/pending` (at tt today the
well forward bias during start-up).

Run the project's own tests (measurement code, trim search, layout rule script and the controller
benches):

```
make test
```

Draw the pump core and measure the LU.b and wide-line spacing rules on it with the project's own
script:

```
make layout
make rules
```

Run the real-number model from 0 V with parameters from block simulations at one corner, and the
controller through the stock OpenROAD flow:

```
make model CORNER=ss_cold
make flow
```

The flow script (`flow/run.sh`) takes the controller from synthesis to the routed design and times
it at the slow and fast corners with a 5 % derate. It does not run the flow's own `make lvs`, which
fails as installed, so the routed controller has no LVS check here.

After a whole sign-off run, `make datasheet RUN="..."` draws the datasheet's plots and writes its
results table (`doc/datasheet_results.rst`) from that run, named by RUN.

`make layout` also writes the well junctions of the drawn core and stops if they differ from
`circuit/pump_core_loads.sp`. After a change to `layout/pump_core.py`, `make layout-files` writes
that file and `doc/layout.png` again. `make crossings` runs the shortest benches at the crossings
of the corners (doc/crossings.rst).

`make ci` runs the whole check that CI runs (`.ci/run`): it builds from source, runs `make test`,
draws the core and measures its rules, runs `signoff run` on `signoff/pump_core.toml` and
`signoff/boostpump.toml`, prints the CPU time of every bench, the open items and the total time.

## Layout of the project

| Folder | Content |
|---|---|
| circuit/ | hand-written SPICE, one block a file (pump_core, phase_driver, divider, comparator), the top level boostpump, the core's junctions (written by the layout script) and the controller's co-simulation block |
| layout/ | the klayout.db script that draws pump_core |
| rtl/ | the controller and its co-simulation wrapper |
| model/ | the real-number SystemVerilog model of the pump and its regulation, and its testbench |
| flow/ | the controller's OpenROAD flow settings, constraints and timing script |
| benches/ | the benches that signoff runs |
| tools/ | measurement code, the trim search, the model's parameter measurement, the divider generator, the layout rule script, the datasheet's plots and table, and the CI time report |
| tests/ | tests of the measurement code and the controller benches; inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | the datasheet, the design review table, the crossing runs, the CI cost note and one note for each design failure |
