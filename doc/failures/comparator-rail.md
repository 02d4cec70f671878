# Comparator rail after a stopped clock

## What was seen

The comparator runs from its local rail VL, which an hv PMOS drops from VDD by the comparator's own
current. On its own bench, clocked every 50 ns, its largest lv pair is 1.277 V at ff_hot and 1.263 V
at ff_cold. In the start-up bench at ff_cold in the 2.6 V range it reached 1.350 V, from drain to
source of an input-pair device, 4.91 us into the run, just after the restart (`signoff sim
signoff/boostpump.toml startup --corner ff_cold --at range_sel=1`, commit af4b455). VL stood at 1.281
V and VDD at 1.321 V at that instant.

## Cause

While EN is low the comparator clock stops, the comparator draws almost no current and VL rises to
within 40 mV of VDD. On the first clock edge after the restart, the edge couples through the hv reset
device's overlap capacitance onto the integrating node, which sits at VL, and lifts it about 70 mV
above VL.

## Attempt

A long hv NMOS from VL to VSS, its gate on VDD, gives the rail a standing current, so VL keeps its
drop while the clock is stopped. Each size was run on the comparator and trim-pin benches at tt,
ss_cold, ff_hot and ff_cold, and the trim bench with two samples at ss_cold and ff_cold (`signoff
sim signoff/boostpump.toml comparator trimpin` and `trim --samples 2`, working tree of commit
af4b455).

| Bleed device | Comparator bench, largest lv pair | Decisions | Trim |
|---|---|---|---|
| 0.3 um by 1.2 um | 1.013 to 1.078 V | six wrong at ss_cold | not run |
| 0.3 um by 6 um | 1.095 to 1.237 V | one wrong on the trim-pin bench at ss_cold | not run |
| 0.3 um by 12 um | 1.114 to 1.252 V | none wrong | no edge in the check's interval at ss_cold: the offset at -20 C no longer matches the one trimmed at 27 C |

The comparator without the bleed trims at ss_cold with 0.22 to 1.65 % after trim (two samples). The
bleed was not kept, and the project's own lv rows stay open (signoff/pending). A fix needs a
rail whose drop holds when the clock stops without moving the comparator's offset with temperature,
or a reset device whose clock edge does not reach the integrating node.
