# Phase drivers in sg13_hv

Both phase drivers and the four precharge-gate buffers are sg13_hv devices since commit e237fab. A
plate edge pulls the driver's output node past the rail through the flying capacitor, and a
precharge gate is coupled to its N1 through the bootstrap PMOS and kicked the kit buffer that drove
it past its rail. The controller's kit buffers now drive only hv gates inside the drivers. This note records what failed
on the way and the figures of the change.

## What was seen

1. The steady bench stopped in the block run of its model with `Too few parameters for subcircuit
   type "phase_driver" (instance: xxdm)` (`signoff sim signoff/boostpump.toml steady --corner tt --at
   range_sel=1 -j 1`, on the files of commit e237fab before tools/model_params.py was changed).
2. With the auxiliary driver scaled from the main one by k=0.25 alone (commit e237fab with early,
   late and last at 1), the same steady run gave `well_fwd_max_v` of 0.803 V at the main stage-2
   input switch of branch A, against 0.339 V in CI of commit baff186. Both main input switches and
   both precharge switches forward-biased their wells, by up to 0.62 to 0.80 V, again and again
   through the run. The start-up bench at tt, range 1, still settled (error 0.345 %).
3. The plate gaps printed by the core open-loop bench read 1504 ns.

## Cause

1. tools/model_params.py writes its own copy of the top-level wiring for the model's block run, and
   it still had the old driver ports.
2. The wells of the main switches sit on the auxiliary nodes, so each auxiliary plate must rise
   before its main partner and fall after it. The hv plate buffers give the main plates 0.28 ns
   edges at tt, and the auxiliary plates, which carry the main well junctions and their own wiring
   on a quarter-size driver, moved later. In the core open-loop bench at tt the auxiliary C2 plates
   started to rise 0.25 ns after the main ones and ended 0.33 ns after, and the auxiliary C1 plates
   started to rise 0.19 ns after.
3. ngspice's `compose ... values` evaluates no expression in braces, and it reads a negative value
   as a subtraction from the word before it, so the gap vectors were wrong.

## Fix

1. The model's block run uses the new ports.
2. The phase driver has three more parameters, early, late and last, which scale the MIMs of its
   first, second and last delay steps. The auxiliary driver uses early=0.6 (its plates rise sooner),
   late=2.0 (its C2 plates fall later) and last=0.55 (its C1 plates rise sooner). The core open-loop
   bench prints the smallest lead of the auxiliary plates as `aux_lead_ns`, and the table gives each
   lead at the four corners (`signoff sim signoff/pump_core.toml openloop --corner CORNER -j 1`,
   commit e237fab). The C1 plates fall straight from the phase input in both drivers, so their lag
   is about what it was.

   | Corner | C2 rise, start / end | C1 rise, start | C2 fall, start / end | C1 fall, end |
   |---|---|---|---|---|
   | tt | 0.54 / 0.45 ns | 0.90 ns | 0.17 / 0.23 ns | 0.07 ns |
   | ss_cold | 0.43 / 0.33 ns | 0.45 ns | 0.27 / 0.36 ns | 0.06 ns |
   | ff_hot | 0.58 / 0.48 ns | 0.87 ns | 0.06 / 0.14 ns | 0.08 ns |
   | ff_cold | 0.40 / 0.35 ns | 0.80 ns | -0.02 / 0.01 ns | -0.01 ns |

   The steady run at tt then gave 0.400 V, at the auxiliary well selector of branch B (xs2b) on the
   first boost after a skipped cycle. That selector is the open item steady_well_forward in
   signoff/pending, and the main switches stayed below it. At ff_cold the auxiliary C2 plates fall
   within 24 ps of the main ones. In the start-up run at ff_cold the main input switches still
   forward-bias their wells in the first main cycles and after the restart, by up to 0.70 V, against
   0.77 V on commit fbca5dd.
3. The gap vectors are filled by index.

## Figures

Every run is on commit e237fab, with the extracted core.

| Figure | Command | Result | Limit |
|---|---|---|---|
| plate edges, main / auxiliary | `signoff sim signoff/pump_core.toml openloop --corner ss_cold -j 1` | 0.906 / 0.576 ns | 1 ns |
| plate gaps, main / auxiliary | same | 1.428 / 0.625 ns | above 0 |
| open-loop output of the core | same | 2.903 V (2.871 V before the retiming) | 2.8 V |
| open-loop output of the core at tt, ff_hot, ff_cold | same, `--corner tt`, `ff_hot`, `ff_cold` | 2.943, 2.965, 2.984 V | 2.8 V |
| open-loop output, whole circuit | `signoff sim signoff/boostpump.toml openloop --corner ss_cold -j 1` | 2.867 V | 2.8 V |
| analog power at tt | `signoff sim signoff/boostpump.toml steady --corner tt --at range_sel=1 -j 1` | 97.9 uW | 130 uW |
| start-up error at tt | `signoff sim signoff/boostpump.toml startup --corner tt --at range_sel=1 -j 1` | 0.157 % | 3 % |
| hv_max_v at ff_cold / ff_hot | `signoff sim signoff/boostpump.toml startup --corner ff_cold --at range_sel=1 -j 1`, and `ff_hot` | 3.216 / 3.177 V | 3.3 V |

At tt, ff_hot and ff_cold the main plate edges are 0.43, 0.38 and 0.32 ns, the auxiliary ones 0.47,
0.42 and 0.35 ns, the main gaps 1.43, 1.11 and 0.96 ns and the auxiliary gaps 0.40, 0.29 and
0.30 ns. In the steady run at tt the regulated error was 0.23 % and the
ripple 66 mV.

## lv stress of the own blocks

The rows lv_stress_own_startup and lv_stress_own_steady remain unmet at ff_hot and ff_cold. No
driver or precharge-buffer device can appear in them any more, and the worst own lv device is now
in the comparator, which another change moves to its own local rail. Each attempt below was run
with the start-up command of the table above.

| Attempt | Change | ff_cold | ff_hot |
|---|---|---|---|
| before | commit fbca5dd, lv drivers | 1.414 V, auxiliary driver step xa4 | 1.412 V (CI of commit baff186) |
| 1 | hv drivers and precharge-gate buffers, auxiliary driver scaled by k alone | 1.375 V, comparator xmcn | 1.370 V, comparator xmro1 |
| 2 | auxiliary driver retimed (commit e237fab) | 1.364 V, comparator xmcn | 1.370 V, comparator xmro1 |

In the steady bench at ff_hot the own blocks reach 1.362 V in the 2.0 V range and 1.361 V in the
2.6 V range, both at the comparator's xmcn (`signoff sim signoff/boostpump.toml steady --corner
ff_hot --at range_sel=0 -j 1`, and range_sel=1, commit e237fab), against 1.414 and 1.415 V in CI of
commit baff186. The same runs gave a steady well forward bias of 0.503 and 0.493 V (0.565 and
0.553 V before) and analog power of 80.5 and 111.2 uW.

The start-up well forward bias, an open item, was 0.892 V at tt (0.849 V in CI of commit baff186),
0.989 V at ff_cold (0.955 V on commit fbca5dd) and 0.808 V at ff_hot (0.836 V in CI of commit
baff186), each at the well selector of an auxiliary precharge switch during the lead.

The planted fault tests/faults/swapped_precharge.patch applies to the new top level and still
swaps the main precharge gates. On a patched copy of commit e237fab the whole-circuit open-loop
output at ss_cold fell to 2.525 V, below its 2.8 V limit.
