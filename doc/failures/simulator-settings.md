# Simulator settings that broke or bent the whole-circuit runs

These were failures of the verification, not of the circuit, and each cost a run.

## The time step was capped at 50 ps

The first scratch decks gave `.tran 0.05n ...`, and ngspice caps the step at the print step when no
maximum step is given. The pump core then took 60 CPU seconds per simulated microsecond. Every bench
now gives the maximum step explicitly (`.tran 0.2n T 0 0.2n`).

## Trapezoidal integration rang on the pump nodes

With the default trapezoidal method the peak of N2 and of the auxiliary N2 came out 40 mV to 80 mV
higher than with gear at a tight tolerance, which would have moved the stress figures. Every bench runs
`method=gear` ([spice] options of the configuration).

## KLU stopped the steady-state run

With `.option klu` the steady bench at tt, range 1, stopped twice with "timestep too small" at
2.616 us during a comparator decision, after "singular matrix" warnings on an internal node of a
divider resistor. The same deck ran to the end with the default sparse solver. KLU is not used.

## A loose charge tolerance moved the trim search

`chgtol=1e-13` halves the CPU time of the whole circuit. It was first set for every simulation, and
the trim search then measured a comparator offset of 3.6 mV at tt instead of 1.1 mV and chose code -1
where the nominal die needs code 0. The loose tolerance is now set only in the whole-circuit decks,
and the steady bench prints the threshold that the comparator shows in the circuit beside the one the
trim search predicts.

## The steady state started from an inconsistent preset

Presetting only VOUT, VWELL and the pump nodes with `uic` left the divider, its compensation
capacitors and the clamp stack at 0 V. VOUT and VWELL dropped by charge sharing at the first step, and
the divider resistors reported voltages above their model's range. The steady and open-loop benches
now solve an operating point with the preset nodes held.
