# Runs stopped by a longer step cap

## What was seen

With the step capped at 0.3 ns instead of 0.1 ns, the steady bench at tt stopped with "timestep too
small" 2.47 us into its run, and the start-up bench at ss_cold 4.07 us into its run (`signoff sim
signoff/boostpump.toml steady --corner tt --at range_sel=1` and the start-up bench at ss_cold, on the
extracted core of commit 494b213). Both had passed at 0.3 ns on an earlier circuit.

## Cause

At the stop the comparator clock had just risen and its latch outputs were moving by 0.2 to 0.6 V
from one time point to the next, 0.3 ns apart. The latch regenerates within one such step, and the
Newton iteration of the next point fails. The landed benches had met the same fault at 0.2 ns.

## Fix

The cap stays at 0.1 ns. The CI cost note in doc has the cost of each setting tried.

## Still seen at 0.1 ns

Outside CI, the steady bench on the schematic core at ff_hot in the 2.0 V range (`signoff sim
signoff/boostpump.toml startup steady openloop --schematic`, commit edd29b1) stopped the same way
0.62 us into its run, again with the comparator latch moving by up to 0.6 V between time points. The
same deck cut to 0.8 us ran through, so the stop depends on the time-step history. CI of the same
commit, on the extracted core, had no stop. The start-up bench at the ff_cold_low crossing in the 2.0
V range stopped the same way 2.87 us into its run (doc/crossings.rst).

Both stops were run three ways on commit 34e0f4c with `signoff sim`, from scratch configurations
(not committed) holding copies of the two benches with one setting changed:

| Run | As in CI | reltol 1e-4 | Step cap 0.05 ns |
|---|---|---|---|
| steady, schematic core, ff_hot, 2.0 V range | stopped again | error 0.33 %, hv 2.805 V | error 0.33 %, hv 2.806 V |
| start-up, extracted core, ff_cold_low, 2.0 V range | stopped again at 2.865 us | error 0.40 %, hv 2.760 V | error 0.41 %, hv 2.761 V |

The stops repeat exactly with the CI settings, and either tighter setting runs through with the
error, ripple and hv stress met. The lv stress and well forward bias miss there as in the sign-off
runs (1.42 V and 0.65 V in the steady run, 0.86 V of forward bias in the start-up run), and are
open for the reasons in their own notes. The CI benches keep reltol 5e-4 and the 0.1 ns cap, because neither stop occurs at the
sign-off corners and the tighter settings cost more: the two start-up runs took 979 and 948 CPU s, against
791 to 879 s for the start-up runs of the CI run of commit baff186. The case stays listed in signoff/pending.

## With the hv drivers and the comparator rail

On commit af4b455 (hv phase drivers, the comparator on its local rail, ngspice's own trtol), `make
crossings` ran every start-up and steady run at the four crossings in both ranges, the ff_cold_low
start-up in the 2.0 V range included, and none stopped (doc/crossings.rst). The steady run on the
schematic core at ff_hot was not repeated on this circuit, and stays listed in signoff/pending.

## With the landed comparator at ff_cold

In `.ci/run` on a clean clone of commit 316b0a2, with the comparator back in its landed form, two
runs at the new corner ff_cold stopped with "timestep too small": the start-up bench in the 2.0 V
range 2.72 us into its run and the steady bench in the 2.6 V range 2.47 us into its run. The same
steady run without `set xtrtol=7` stopped 2.07 us into its run (`signoff sim signoff/boostpump.toml
steady --corner ff_cold --at range_sel=1` on a copy of the same files), so the trtol setting is not
the cause. Every other run of that CI run went through.

The same steady run with reltol 1e-4 instead of 5e-4 stopped 0.17 us into its run, and the steady
run at ff_hot in the 2.6 V range with reltol 1e-4 stopped 0.6 ns into its run, so a tighter tolerance
does not help with this comparator. With the comparator on a local rail and hv receivers (CI of
commit c1362d8) every start-up and steady run at the four corners and at the four crossings had run
through, but that version's trim runs did not always find an operating point (design failure note
on the comparator rail). Neither version is clean yet. The trim search's operating point is a
simulator matter of its short runs, so a start for the latch and the rail in the trim deck is the
next thing to try with the hv-receiver comparator.

## Fix at ff_cold: a heavier latch and a trim rerun

On copies of commit 058862d, 2 fF on each latch output of the landed comparator (o1 and o2, 0.5 fF
before) let both runs that had stopped run through (`signoff sim signoff/boostpump.toml steady
--corner ff_cold --at range_sel=1`, error 0.56 %, and `startup --corner ff_cold --at range_sel=0`,
error 0.18 %), and the comparator stayed within its delay (3.99 ns at ss_cold). The comparator's wire
loads are estimates, not extracted, and 2 fF is still within what a wire of about 15 um carries. But 2 of the 200 trim
runs then stopped ("meas tran d0 ... failed", tt, 2.0 V range). That trim search's log showed a
transient of one search step stopping with "timestep too small" 0.8 ns after the comparator clock
rose, with a 20 mV input, a decision far from the edge. The same step alone, run by hand from the
same netlist, went through, so the stop depends on where the previous step left the solver, not on
the die. Every comparator change tried before had moved which few trim runs stopped.

Commit 1e51038 keeps the 2 fF and makes the trim search run a transient that stops short once more,
with its largest step held to 0.2 ns instead of 2 ns (a tighter run, never a looser one). The script
echoes each rerun, and the search fails unless the log holds exactly one rerun for each stop; a
rerun that stops as well fails it. On a copy of commit 1e51038, all 200 trim runs went through, two
of them with one rerun each (`signoff sim signoff/boostpump.toml trim`), and the ff_cold start-up
run in the 2.0 V range (error 0.18 %) and steady run in the 2.6 V range (error 0.56 %, ripple 78.2
mV) ran through (`signoff sim ... --corner ff_cold` as above, with the drawn core extracted).

## Stops at the crossings after the heavier latch

`make crossings` on a clean clone of commit 1e51038 stopped two of its 16 whole-circuit runs with
"timestep too small": the start-up run at ff_cold_low in the 2.6 V range 3.315 us into its run, as
the comparator decided on a small input and its output latch flipped within one 0.1 ns step, and
the steady run at ff_res_wcs_cap_bcs in the 2.0 V range 0.54 ns into its run. The steady run at
ff_cold_low in the 2.6 V range stopped as well, 2.77 us into its run. Every trim run went through.

Two causes were read from these runs:

1. The steady bench's operating point left the comparator's output latch (a NAND pair) at its
   metastable point, both outputs at 0.55 to 0.64 V, in seven of its eight runs. The run that
   stopped at 0.54 ns did so while that latch fell out of balance during the first controller
   edges. The same deck with the latch preset ran through; the trim deck's transients start the
   same way before each search step.
2. The other stops fall where the comparator decides, at no controller edge, and they depend on the
   solver's history: the start-up deck that stopped at 3.315 us in `signoff sim`, run by hand from the
   same files but cut at 3.45 us, ran through with and without the sign-off start-up file, and so
   did three variants of it. A stop cannot be foreseen from the circuit, and a change to the
   comparator moves it rather than removing it.

## Fix: a held decision and a rerun with half the cap

Commit 4fee1f6 presets the comparator's held decision in the steady deck (high, as VOUT starts
above its target) and in the trim deck (low), so no run starts from a metastable latch. And every
whole-circuit run (start-up, steady, open loop and the model's block run) that ngspice stops with
"timestep too small" is run once more from the start with its step cap halved to 0.05 ns, a
tighter run. The stopped run's deck and log stay beside the rerun, each bench prints its number of
reruns (`reruns`, and `trim_reruns` for the steady bench's trim search), and a rerun that fails
fails the bench. The start-up bench became a command bench (`benches/startup.py`) for this. On
the quick stop above, the rerun ran through. Halving the cap costs about 37 % more CPU in a steady
deck run over 0.3 us at ff_res_wcs_cap_bcs (39.1 against 28.5 s), paid only by a run that stopped.

## Where it stands

In `.ci/run` on a clean clone of commit 4fee1f6 no whole-circuit run stopped at any of the four
corners, and two trim searches ran one step again. In `make crossings` on a clean clone of the same
commit, the start-up run at ff_cold_low in the 2.6 V range stopped again 3.315 us into its run, as on
commit 1e51038, and the steady run at the same crossing and range stopped 1.415 us into its run; both
ran through when run again with half the cap, with every figure within its row (doc/crossings.rst).
So the 0.1 ns cap alone still does not carry every run through, and the two stops stay listed in
signoff/pending. In `.ci/run` on a clean clone of commit 5328311, whose controller adds auxiliary
steps to the precharge cycle, the steady run at ff_cold in the 2.0 V range stopped 0.566 us into its
run, in that cycle, and ran through when run again with half the cap. The direction left is a comparator whose regeneration spans several steps; beyond the 2 fF on
the latch outputs it was not tried, and the decision-time row leaves about 0.2 ns for it at ss_cold
(3.99 ns against 4.2 ns). 2 fF more on the output latch's nodes (p1, p2, q, qb) gave 4.10 ns on the
comparator bench at ss_cold, on a copy of commit 1e51038.
