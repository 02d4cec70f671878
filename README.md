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
cycle, and each auxiliary switch has a well held at its higher terminal. VWELL is held at VDD while
the pump is disabled. A bootstrapped precharge sets the stage-1 nodes to VDD. A rhigh divider and a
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

The datasheet (doc/datasheet.rst) lists every row of the specification at every corner, with its
limit and the run that made it. The extracted and model figures below come from one `.ci/run` on a
clean clone of commit baff186 on this machine (8 cores, 2,563 s in all): the benches of `signoff run
signoff/boostpump.toml`, whose whole-circuit benches simulate the drawn pump core from its extracted
netlist, and `signoff run signoff/pump_core.toml` for the core alone. The schematic figures come from
`signoff sim signoff/boostpump.toml startup steady openloop --schematic` and `signoff sim
signoff/pump_core.toml openloop --schematic` on commit edd29b1, with the same junctions but no
wiring capacitance in the core. No block circuit has changed since that commit. Limits are the
specification's; rows marked "own" are the project's own.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Start-up error 3.5 to 4.0 us after enable, 2.0 / 2.6 V range, extracted | 0.17 / 0.08 % | 0.99 / 0.87 % | 0.06 / 0.41 % | at most 3 % |
| same, schematic | 0.32 / 0.23 % | 1.04 / 0.82 % | 0.06 / 0.39 % | at most 3 % |
| Settling into 3 % from enable, 2.0 / 2.6 V range, model | 1.43 / 1.83 us | 1.81 / 2.43 us | 1.13 / 1.41 us | at most 10 us |
| same, transistors with the extracted core (printed) | 1.48 / 1.90 us | 1.83 / 2.50 us | 1.28 / 1.45 us | |
| Model mean less the transistors' mean, steady, 2.0 / 2.6 V range | +5.4 / +6.7 mV | +7.3 / +5.0 mV | -2.3 / +7.2 mV | within 20 mV |
| Steady error after trim, 2.0 / 2.6 V range, extracted | 0.19 / 0.13 % | 0.92 / 0.79 % | 0.33 / 0.44 % | at most 3 % |
| same, schematic | 0.13 / 0.02 % | 0.93 / 0.81 % | void run / 0.50 % | at most 3 % |
| Ripple, 2.0 / 2.6 V range, extracted | 79 / 49 mV | 45 / 48 mV | 108 / 86 mV | at most 160 mV (stretch 100) |
| Open-loop output at 10 uA and 1.14 V, whole circuit, extracted | 2.908 V | 2.837 V | 2.930 V | at least 2.8 V |
| same, schematic | 2.948 V | 2.900 V | 2.949 V | at least 2.8 V |
| Open-loop output of the core alone, extracted | 2.969 V | 2.873 V | 2.991 V | at least 2.8 V |
| same, schematic | 3.012 V | 2.946 V | 3.029 V | at least 2.8 V |
| Largest lv terminal pair, start-up / steady, extracted | 1.294 / 1.284 V | 1.252 / 1.235 V | 1.415 / 1.415 V | at most 1.32 V (open) |
| Lone kit buffer and inverter on a 0.1 ns edge | 1.238 V | 1.201 V | 1.346 V | reported |
| Largest hv terminal pair, start-up / steady, extracted | 2.874 / 2.335 V | 2.698 / 2.218 V | 3.067 / 2.566 V | at most 3.3 V |
| same, start-up, schematic | 3.090 V | 2.957 V | 3.314 V | at most 3.3 V (open, outside CI) |
| Analog supply power, 2.6 V range, extracted / schematic | 70.7 / 65.8 uW | | | at most 130 uW |
| Threshold after trim, 25 mismatch samples, both ranges | 0.31 to 1.54 % | 0.54 to 1.79 % | 0.35 to 1.73 % | at most 3 % |
| Threshold before trim, same samples | 0.03 to 3.37 % | 0.02 to 3.56 % | 0.02 to 3.76 % | reported |
| Well forward bias after the supply ramp, start-up, extracted (own) | 0.85 V | 0.83 V | 0.84 V | at most 0.4 V (open) |
| Well forward bias, steady, extracted (own) | 0.35 V | 0.39 V | 0.57 V | at most 0.4 V (open) |
| Reverse charge at an output switch's own plate edges, extracted (own) | 0.62 % | 0.97 % | 0.42 % | at most 2 % of the packet |
| Controller reset test, unknown outputs | 0 | | | 0 |
| Controller bench around the model, failed checks | 0 | | | 0 |
| Controller flow: route violations, setup / hold slack at slow and fast with 5 % derate | 0, 0.865 / 0.147 ns | | | 0, at least 0 ns |
| Controller power from the flow | 144 uW | | | reported |

Every run of the CI run finished, and the three planted faults of `signoff/boostpump.toml` were
caught: a precharge that overlaps its plate by the logic bench (466 failed checks), C2 drawn a fifth
of its area by the settling row (at least 11.9 us at tt in the 2.6 V range) and swapped precharge
gates by the open-loop row (2.346 to 2.410 V). The layout fault of `signoff/pump_core.toml` was caught
by LVS. In the schematic run the steady bench at ff_hot in the 2.0 V range stopped with "timestep too
small" during a comparator decision (design failure note on the step cap), and the schematic core,
which lacks the wiring capacitance of the drawn one, put 3.314 V across the main stage-2 input switch
at ff_hot during start-up. Both are listed in `signoff/pending`, with the rows that are not met.

CI prints the CPU time of each bench and of each fault's reruns. In the run above the start-up runs
took 791 to 879 CPU s each, the steady runs (with their block run for the model) 609 to 701 s, the
model runs 141 to 148 s, the open-loop runs 264 to 290 s, the trim runs about 27 s and the flow 94 s,
16,544 CPU s in all with the faults (CI cost note in doc).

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
