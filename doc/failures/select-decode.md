# Divider select decode past the lv rating

## What was seen

The divider's tap tree is built from lv transmission gates, whose selects come from two hv inverters
on VDD for each TRIM and RANGE pin. The trim-pin bench moves every select pin through a 0.1 ns edge
and printed 1.391 V at ff_hot and 1.400 V at ff_cold, from gate to bulk of a range or trim switch, and
1.242 V at ss_cold (`signoff sim signoff/boostpump.toml trimpin --corner ff_hot,ff_cold,ss_cold`,
commit 2dafd91).

## Cause

While its select is steady, every lv switch already has one pair at the full rail: an NMOS gate at
VDD over its substrate, or a PMOS gate at 0 V under an n-well at VDD. At the two 1.32 V corners any
millivolt that a pin edge couples through the inverters' overlap capacitance is past the rating. The
pins are static in use, so the stress comes only with a trim or range change.

## Attempts

All three were run with the same command on the working tree of commit 2dafd91, and none was kept.

1. The decode and the PMOS n-wells moved to the comparator's local rail, which sits 0.09 to 0.39 V
   below VDD. The stress fell to 1.09 V at ff_cold, but the trim bench lost its edge at ff_cold
   (`signoff sim signoff/boostpump.toml trim --corner ff_cold --samples 2`: "its low end at 1.953 V
   decides high"), because the rail moves with every decision and the switch gates and n-wells carry
   that into the selected tap.
2. The same rail through a 32 kOhm, 0.49 pF low-pass inside the divider. The trim was met at
   ff_cold (0.19 to 0.85 % after trim), and the trim-pin bench gave 1.276 V at ff_cold, but its
   operating point failed at ss_cold ("timestep too small" before the first time point). With a 320
   kOhm filter the trim bench's operating point failed as well.
3. Back on VDD, with 15 fF on each select node to slow the coupled edges. The stress was still 1.350
   V at ff_cold and 1.340 V at ff_hot, and the slower selects gave one wrong decision at ss_cold.

## Where it stands

The decode stays as in commit 2dafd91 (hv inverters on VDD), and the project's own row on the
trim-pin bench stays in signoff/pending with its figures. A fix needs a select rail below VDD that is
quiet at the tap and has a well-defined operating point, for example one with its own small bias
current instead of one borrowed from the comparator.

The hv select inverters themselves were later taken out again, because with them the trim bench's
operating point failed for some mismatch samples (design failure note on the comparator rail). The
divider is back in its landed form with lv select inverters on VDD since commit 316b0a2.
