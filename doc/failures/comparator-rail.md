# Comparator rail and hv receivers taken out

## What was tried

To keep the comparator's lv devices within 1.32 V, the comparator was moved onto a local rail, VL,
dropped from VDD by a series hv PMOS and held by 1.9 pF, with hv devices receiving CMP_CLK, and the
divider's select inverters became sg13_hv. On their own benches both met 1.32 V (comparator
1.277 V at ff_hot, trim-pin bench on the comparator 1.275 V at ff_cold).

## What was seen

1. In the start-up bench at ff_cold in the 2.6 V range the comparator still reached 1.350 V, from
   drain to source of an input-pair device just after the restart (`signoff sim
   signoff/boostpump.toml startup --corner ff_cold --at range_sel=1`, commit af4b455). While EN is low
   the clock stops, the comparator draws almost no current and VL rises to within 40 mV of VDD, and
   the first clock edge then lifts the integrating node about 70 mV above VL.
2. In `.ci/run` on a clean clone of commit c1362d8, 11 of the 200 trim runs at ss_cold and the
   steady and model runs at ss_cold in the 2.0 V range failed. Their trim searches stopped with
   "Transient solution failed" where the operating point of one search step did not converge
   ("timestep too small, trouble with node vdd").

## Attempts

Each was run on the trim bench at every corner with its 25 samples a range (`signoff sim
signoff/boostpump.toml trim`, working tree of commit c1362d8) unless noted.

| Change | Trim runs that failed | Comparator's own lv pair |
|---|---|---|
| local rail through an hv PMOS (as in CI) | 11 of 200 | 1.277 V at ff_hot |
| standing bleed of 0.3 um by 1.2, 6 or 12 um on VL (comparator and trim-pin benches, two trim samples) | trim lost its edge at ss_cold with the 12 um bleed; the shorter ones gave wrong decisions | 1.01 to 1.25 V |
| local rail through a 13 kOhm rhigh resistor | 5 of 200 | 1.302 V at ff_hot |
| no local rail, hv clock and reset devices on VDD | 2 of 200 | 1.358 V at ff_cold |
| the landed comparator, divider with hv select inverters | 4 of 200 | 1.403 V at ff_cold |

| local rail through an hv PMOS, with a start for VL and the latch (`.nodeset`) in the trim deck | 10 of 200 | |

One failing run, repeated by hand with an ideal resistor or a short in place of the rail device,
converged. The landed comparator with the landed divider had converged in all 150 trim runs of the CI
run of commit c49fd7d.

## Where it stands

The comparator and the divider's select inverters are back in their landed form (commit 316b0a2),
and the project's own lv rows on them stay open in signoff/pending. Commit 1e51038 gave the landed
comparator's latch outputs 2 fF each and lets the trim search run a transient that stops short once
more with a shorter step (design failure note on runs stopped by a longer step cap). That rerun
treats a transient that stops; it does not treat an operating point that is not found, which is how
the trim runs of the local-rail versions above failed ("Transient solution failed"). A rail below
VDD remains the direction, with an operating point that the trim search's short runs always solve.
