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

RESULTS_TABLE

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
