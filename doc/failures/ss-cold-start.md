# Start-up too slow at ss_cold

## What was seen

In CI of commit d922608 the start-up at ss_cold, 2.6 V range, rose about 0.45 V/us from 0 V and was
29 % low 5 us after enable. The same bench with the new phase drivers and the shorter schedule
(`signoff sim signoff/boostpump.toml startup --corner ss_cold --at range_sel=1`, run while designing
on the files that went into commit f86f563, before the input switch change below) rose at the same
0.46 V/us, nearly constant from 0.1 V to 1.5 V, and was 40 % low 3.5 to 4.0 us after enable.

## Cause

The limit was not VOUT. At ss and -20 C the threshold of an sg13_hv PMOS is about 0.9 V, and each
transfer switch gets only about one VDD (1.14 V) of gate drive. Waveforms at VOUT 1.2 V showed two
cut-offs in every half cycle:

- The stage-2 input switch stopped with N2 0.45 V below N1 (1.53 V against 1.99 V), because its
  control inverter pulls its gate only to the partner N1, which sits at VDD.
- The output switch stopped with N2 about one threshold above its gate, whatever VOUT was. With the
  gate on the partner N2 it stopped at 2.47 V, and the packet was about 0.5 V of C2.

## Fixes and their runs

All four are proxies run while designing: the open-loop deck at ss_cold with VOUT preset to 1.2 V,
run by `signoff sim` on the schematic, with the slope taken over the last 0.4 to 0.5 us of a 0.8 or
1.0 us run. They are not kept as benches.

| Attempt | Slope at VOUT 1.1 to 1.5 V |
|---|---|
| before (plate steps as landed) | 0.29 V/us |
| last plate step 3 ns instead of 1.3 ns | 0.37 V/us |
| output switch gate from a control inverter to its own N1, at VDD during its transfer | 0.50 V/us |
| stage-2 input switch control inverter sourced from the partner's precharge gate | 0.96 V/us |

The last two are in the circuit, and the last plate step went back to 0.5 ns, because the output
switch's gate no longer waits on the partner N2. The partner's precharge gate sits at VDD like the partner N1,
except in the partner's precharge pulse, which falls inside the refill of this branch. There it drops
to 0 V and doubles the gate drive of the input switch, so N2 now fills to N1. The pulse ends at least
6.25 ns before the next plate edge, so the switch is off at its plate edges as before.

On the drawn core, with the larger capacitors and the 40 um output switch of the note on the
extracted open-loop output, the start-up at ss_cold settled into 3 % 2.50 us after enable in the
2.6 V range (error 0.87 % 3.5 to 4.0 us after enable) and 1.80 us in the 2.0 V range (error 0.91 %)
(`signoff sim signoff/boostpump.toml startup --corner ss_cold --at range_sel=1`, commit 41fee1f, and
the same with range_sel=0 on commit 3ccd642). The figures of record are those of CI, in the README.

The output switch's gate could not go lower than VDD. Its well sits on VWELL, 3.67 V at ff_hot, and
a gate at 0 V would put 3.67 V from gate to body.
