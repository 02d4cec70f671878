# Simulator settings that broke or bent the whole-circuit runs

These were failures of the verification, not of the circuit, and each cost a run.

## The time step was capped at 50 ps

The first scratch decks gave `.tran 0.05n ...`, and ngspice caps the step at the print step when no
maximum step is given. The pump core then took 60 CPU seconds per simulated microsecond. Every bench
now gives the maximum step explicitly (`.tran 0.1n T 0 0.1n`).

## A regenerating latch stopped the run

The steady bench stopped with "timestep too small, cause unrecorded" in some runs, always about
3.6 ns after a rising clock edge, where the comparator latch regenerates. The latch nodes were taken in
0.2 ns steps, the largest allowed, until they flipped inside one step. Tighter tolerances, more latch
capacitance, a slower decision input to the logic, a hysteresis band in the logic bridge and
trapezoidal integration did not cure it. A step cap of 0.1 ns did, at the same CPU time per simulated
microsecond, because the steps were set by the digital edges anyway. Trapezoids also gave the boosted
N2 peak 63 mV above gear at reltol 1e-4 in the pump core at tt, and put lv nodes above 1.32 V at tt,
so every whole-circuit bench integrates with gear.

## KLU stopped the steady-state run

With `.option klu` the steady bench at tt, range 1, stopped twice with "timestep too small" at
2.616 us during a comparator decision, after "singular matrix" warnings on an internal node of a
divider resistor. The same deck ran to the end with the default sparse solver. KLU is not used.

## A loose charge tolerance moved the trim search

`chgtol=1e-13`, with reltol 5e-4 and tighter absolute tolerances, saves about a quarter of the CPU
time of the whole circuit. It was first set for every simulation, and the trim search then measured a
comparator offset of 3.6 mV at tt instead of 1.1 mV and chose code -1 where the nominal die needs code
0. These tolerances are now set only in the whole-circuit decks, and the steady bench prints the
threshold that the comparator shows in the circuit beside the one the trim search predicts.

## The steady state started from an inconsistent preset

Presetting only VOUT, VWELL and the pump nodes with `uic` left the divider, its compensation
capacitors and the clamp stack at 0 V. VOUT and VWELL dropped by charge sharing at the first step, and
the divider resistors reported voltages above their model's range. The steady and open-loop benches
now solve an operating point with the preset nodes held.
