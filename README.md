# Boost pump for IHP SG13G2

This IP is a regulated two-stage charge pump for the transfer-gate and reset drivers of an image
sensor. From a 1.2 V rail (1.14 to 1.32 V) it delivers 2.0 V or 2.6 V, chosen by the RANGE pin and
trimmed by a 4-bit code, at 10 uA into 50 pF, from -20 to 85 C.

The pump has two branches of two stages. Every charge-transfer switch is an sg13_hv PMOS gated from
the opposite-phase node of its own stage, so no threshold is lost at the output. A smaller auxiliary
pump of the same form runs on the same phases and holds the n-well of every main switch at the
matching node of its own cycle. A bootstrapped precharge sets the stage-1 nodes to VDD. A rhigh divider
and a clocked comparator close the loop by skipping pump cycles, and a SystemVerilog controller makes
the phases from an 80 MHz clock.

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

Every figure below comes from the schematic (transistor-level SPICE with estimated junction and wire
loads, no extracted layout), in one `signoff run signoff/boostpump.toml` of commit 6362fe3 on this
machine (8 cores). The start-up error is the mean of the last microsecond before each disable and at
the end of the restart. Limits are the specification's.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Start-up settled error, 2.0 V / 2.6 V range | 0.87 / 0.39 % | not settled, 29 % low (2.6 V range) | 0.57 / 0.08 % | at most 3 % |
| Settling from enable into 3 %, 2.0 V / 2.6 V range (transistors) | 2.5 / 3.2 us | not within the bench | 1.4 / 1.9 us | model row, at most 10 us |
| Steady error after trim, 2.0 V / 2.6 V range | 0.88 / 0.35 % | 1.38 / 0.81 % | 0.50 % / no value | at most 3 % |
| Ripple, 2.0 V / 2.6 V range | 34 / 45 mV | 26 / 42 mV | 54 mV / no value | at most 160 mV |
| Open-loop output at 10 uA, VDD 1.14 V | 2.973 V | 2.969 V | 2.967 V | at least 2.8 V |
| Largest lv terminal pair, start-up / steady | 1.299 / 1.299 V | 1.237 / 1.235 V | 1.445 / 1.445 V | at most 1.32 V |
| Largest hv terminal pair, start-up / steady | 2.85 / 2.52 V | 2.95 / 2.31 V | 2.93 / 2.86 V | at most 3.3 V |
| Worst well forward bias, start-up / steady | 1.43 / 0.22 V | 1.31 / 0.22 V | 1.49 / 0.30 V | printed, 0.4 V plan rule |
| Lowest N1 while regulating | 0.85 V | 0.88 V | 0.79 V | printed |
| Analog supply power, 2.6 V range | 71.1 uW | | | at most 130 uW |
| Threshold after trim, 25 mismatch samples, both ranges | 0.31 to 1.54 % | | | at most 3 % |
| Threshold before trim, same samples | 0.03 to 3.37 % | | | reported |
| Controller reset test, unknown outputs | 0 | | | 0 |

"No value" marks a run whose figure was missing: the steady bench at ff_hot in the 2.6 V range found
whole limit cycles over only 1.95 us of its window, against the 2 us it requires, and now runs longer.
In that run the start-up script stopped at ss_cold because the output had not begun to regulate;
the ss_cold start-up figures above come from the current script, which reports an unsettled output
instead of stopping, run on the raw file of that same run.
The lv stress at ff_hot is the overshoot of switching lv nodes above a 1.32 V supply, and the well
forward bias at start-up comes from the first auxiliary cycles; both stand in `signoff/pending`.

The whole circuit costs about 120 CPU seconds per simulated microsecond. CPU time of each run at tt in
that run: start-up 1167 s (2.0 V range) and 1261 s (2.6 V range), steady 313 s and 411 s including
the trim search, open loop 373 s, trim search about 12 s per die. The longest run was the ss_cold
start-up at 1348 s, over the 10 minutes aimed at. The spec group of the sign-off took 1679 s of wall
time; the time of the whole CI run is printed by `.ci/run`.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
Icarus Verilog 13, Python 3 with NumPy, and `signoff`, the project's sign-off command. The last line
that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

Run the start-up bench at the typical corner:

```
make startup CORNER=tt
```

Run the project's own tests (measurement code, trim search and the controller benches):

```
make test
```

`make ci` runs the whole check that CI runs (`.ci/run`): it builds from source, runs `make test`,
then `signoff run signoff/boostpump.toml` and prints the open items and the total time.

## Layout of the project

| Folder | Content |
|---|---|
| circuit/ | hand-written SPICE, one block a file (pump_core, phase_driver, divider, comparator), the top level boostpump and the controller's co-simulation block |
| rtl/ | the controller and its co-simulation wrapper |
| benches/ | the benches that signoff runs |
| tools/ | measurement code, the trim search and the divider generator |
| tests/ | tests of the measurement code and the controller benches; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review table and one note for each design failure |
