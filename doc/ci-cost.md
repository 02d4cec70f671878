# Cost of the whole-circuit benches

CI has two hours on an 8-core machine, and the whole-circuit transients are most of it. This note
records what a simulated microsecond costs, where the cost comes from, and what was changed. Every
figure names the run that made it. The measurements were made while designing, with one to four
other simulations on the machine. CI runs with every core busy, which costs about half as much again,
and `.ci/run` prints the CPU time of every bench of its own run.

## Where the time goes

Each row is the open-loop deck cut to 0.4 us at tt, with `.option acct` and `rusage all`, run by
`signoff sim` on the schematic. "Landed" is the circuit of commit d922608.

| Circuit and settings | Time points (rejected) | Newton iterations | Analysis CPU | Device load |
|---|---|---|---|---|
| landed, 0.1 ns cap | 7,424 (1,068) | 21,752 | 69.6 s | 59.4 s |
| landed, 0.2 ns cap | 5,803 (1,130) | 18,681 | 52.2 s | |
| landed, 0.3 ns cap | 5,367 (1,159) | 17,875 | 46.0 s | |
| landed, 0.5 ns cap | 5,013 (1,180) | 16,986 | 45.9 s | |
| new phase drivers, 0.3 ns cap | 5,095 (1,078) | 16,567 | 39.8 s | |
| same, divider replaced by two resistors | 5,097 (1,082) | 16,584 | 20.4 s | |
| same, divider string without its select tree | 5,085 | 16,538 | 27.8 s | |
| new core and drivers, 0.3 ns cap | 5,068 (1,050) | 16,814 | 40.2 s | 35.1 s |
| same with `set xtrtol=7` | 2,907 (300) | 10,032 | 39.2 s | |

Device loading is 85 % of the CPU, so the cost follows the number of PSP evaluations, not the
number of nodes. By block, the divider's select tree (134 transistors) took about 12 s of the 40 s,
its rhigh string about 7 s, and the other 280 transistors about 20 s. The divider was left as it is,
because its taps carry the trim.

## In CI

`.ci/run` on a clean clone of commit edd29b1 took 1,321 s and printed 9,694 CPU s in all:

| Bench | Runs | CPU |
|---|---|---|
| start-up, 5.45 us each | 6 | 3,797 s (602 to 653 s a run) |
| steady, 3.2 us each with its trim search | 6 | 2,188 s (348 to 375 s a run) |
| open loop, 1.6 us each | 3 | 633 s |
| trim, 25 dies a range at each corner | 150 | 2,997 s (20 s a run) |
| open loop of the drawn core alone (signoff/pump_core.toml) | 3 | 78 s |
| kit cells and logic | 4 | 1 s |

`.ci/run` on a clean clone of commit baff186, with the model, the flow and the three planted faults
of the whole pump added, took 2,563 s and printed 16,544 CPU s in all:

| Bench | Runs | CPU |
|---|---|---|
| start-up | 6 | 5,006 s (791 to 879 s a run) |
| steady, with its block run for the model | 6 | 3,922 s (609 to 701 s a run) |
| model, trim search and block run | 6 | 861 s (141 to 148 s a run) |
| open loop | 3 | 829 s |
| trim | 150 | 4,080 s (about 27 s a run) |
| flow | 1 | 94 s |
| open loop of the drawn core alone | 3 | 99 s |
| kit cells and logic | 4 | 4 s |
| fault with C2 a fifth of its area (model bench) | 6 | 874 s |
| fault with swapped precharge gates (open loop) | 3 | 774 s |
| fault with a precharge over its plate (logic) | 1 | 2 s |

The start-up and trim runs, whose decks did not change, cost about a third more than in the run of
edd29b1. The cause was not measured; the machine ran the new model and block runs beside them. The block run of the model holds the pump core, its phase drivers and the
controller's interface cells, without the divider and comparator, which halved its cost.

A start-up run of edd29b1 cost about 115 CPU s per simulated microsecond with the machine full, against about
350 s for the landed circuit in its CI run.

## What was changed

- Phase drivers. Each sequence step was two long-channel inverters. It is now one minimum inverter
  into a MIM load, and the input and precharge buffers are gone. The two drivers went from 160 to
  104 transistors, with the plate edges within 0.1 ns of the old ones at tt.
- Simulated time. The open-loop bench runs 1.6 us instead of 3.2 us (its output is settled after
  1.2 us). The steady bench runs 3.0 us instead of 3.8 us and measures from 0.8 us. The start-up
  bench takes its error 3.5 to 4.0 us after enable and runs the restart only 0.6 us past the
  re-enable, 5.45 us instead of 10.45 us.
- The trim search takes 15 to 25 CPU s a die at ss_cold and ff_hot (`signoff sim signoff/boostpump.toml
  trim --corner ss_cold,ff_hot --samples 2`).

The simulator settings are gear, reltol 5e-4 and a 0.1 ns step cap. `tools/settings_check.py` runs
the steady deck under these settings and under tight ones (reltol 1e-4, a 0.05 ns cap and the
reduced trtol) and prints how far the figures moved.

- A 0.3 ns step cap. The steady bench at tt stopped with "timestep too small" 2.47 us into its run,
  with the comparator latch regenerating inside one 0.3 ns step. The start-up bench at ss_cold stopped
  the same way 4.07 us into its run. The cap stays at 0.1 ns.
- trtol. The co-simulation bridges are XSPICE devices, so ngspice cuts trtol from 7 to 1 for the whole
  circuit ("Reducing trtol to 1 for xspice 'A' devices"). At a 0.3 ns cap `set xtrtol=7` stopped the
  steady bench 0.57 us into its run and the start-up bench at ss_cold 4.2 us into its run. At the 0.1
  ns cap it runs through, and the whole-circuit benches now set it. Each pair below ran side by side
  at tt on the extracted core (`signoff sim signoff/boostpump.toml startup --corner tt --at
  range_sel=1` and `steady --at range_sel=0`, commit 11925fd and the same decks without the setting):

| Bench | trtol 1 | xtrtol 7 |
|---|---|---|
| start-up, 2.6 V range | 713 CPU s, error 0.372 %, settling 1.903 us, hv 2.873 V | 504 CPU s, error 0.324 %, settling 1.903 us, hv 2.881 V |
| steady, 2.0 V range | 574 CPU s, error 0.320 %, ripple 47.47 mV, 54.45 uW | 378 CPU s, error 0.313 %, ripple 47.51 mV, 54.44 uW |

  Whether any run stops with it is shown by the sign-off runs in CI and by the crossings
  (doc/crossings.rst).

## With the fourth corner

`.ci/run` on a clean clone of commit 316b0a2, with ff_cold added to every row, the hv phase drivers
and the whole-circuit benches at ngspice's own trtol, took 2,305 s and 15,270 CPU s of user time in
all (`/usr/bin/time -v` around it). The core's sign-off now runs beside the IP's. Each start-up run
took 511 to 613 CPU s and each steady run with its block run for the model 469 to 525 s. The open-loop
runs start from their presets and simulate 1.2 us (whole circuit) and 0.7 us (core), about 120 and
20 CPU s a run. The run before it, on commit c1362d8, took 2,095 s. Two runs of 316b0a2 at ff_cold
stopped early (design failure note on the step cap), so a run in which they go through will take a
little longer.

`.ci/run` on a clean clone of commit 4fee1f6, with the stopped runs' causes treated (a held
comparator decision in the steady and trim decks, a rerun with half the step cap for a run that
ngspice stops), exited 0 in 2,191 s. The CPU times that it printed add up to 14,554 s: start-up
4,139 s over 8 runs (473 to 565 s each), steady 3,926 s over 8, trim 3,579 s over 200, model 904 s,
open loop 529 s, the planted faults 1,286 s and the rest below 200 s. No whole-circuit run was run
again; two trim searches ran one step each again at a 0.2 ns cap, a few seconds each. A start-up run
that stops near its end and is run again would take about 1,340 CPU s (565 s stopped, then 1.37
times that for the rerun), within the 30-minute limit of a run; if it were the last run to finish,
CI would take about 50 minutes.

## With the re-enable case

`.ci/run` on a clean clone of commit 5328311 exited 0 in 3,178 s, and the CPU times that it printed
add up to 21,145 s: start-up 7,232 s over 8 runs, steady 5,254 s over 8, trim 4,740 s over 200,
model 1,086 s, open loop 760 s, the planted faults 1,835 s and the rest below 200 s. The start-up
bench in the 2.6 V range now also disables the pump for 200 ns and for 1 us with VOUT charged, each
followed by 1 us of regulation, so that run simulates 8.65 us instead of 5.45 us: 1,044 to 1,163
CPU s against 622 to 748 s for the 2.0 V range. That case adds about 1,700 CPU s. The trim,
steady and open-loop decks, which did not change, cost about a third more than in the CI run of
commit 4fee1f6 (trim 4,740 against 3,579 s), so this machine ran slower that day; the cause was not
measured. One steady run (ff_cold, 2.0 V range) stopped and was run again with half the step cap,
936 CPU s in all against about 620 s for the others.

