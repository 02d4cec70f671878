# Open-loop output of the extracted core under its limit

## What was seen

The first drawn core passed DRC and LVS, but its open-loop output at 10 uA and 1.14 V was 2.784 V at
ss_cold (`signoff run signoff/pump_core.toml`), against 2.858 V for the same core on the schematic
with the junctions of the drawn wells. The specification asks for at least 2.8 V.

## Cause

Extraction added wiring that the estimates had put at about half its size: 73 fF on each N1, 52 fF
on each N2, and 45 to 54 fF on each auxiliary node. In the waveforms each N2 rose only 0.84 V on a
1.14 V plate step, and the output settled where one half cycle's transfer equals the load's charge,
about 0.1 V under the N2 peak. VWELL, with the auxiliary nodes loaded as well, fell to about VOUT.
On the way, the C2 plate buffers had come out at half the width of the landed ones (8 um instead of
16 um in the last stage), which cost another 10 mV.

## Fix

The C2 buffers are back at full width, and the flying capacitors are 20 % larger (C1 4.8 pF, C2
2.4 pF), which lowers the output resistance of the two stages by the same share. C1 was later raised
to 6.0 pF for more margin at ss_cold (commit 41fee1f), which is the size the core carries now. The extracted
open-loop output at ss_cold rose to 2.850 V, and the whole-circuit open-loop bench on the extracted
core gave 2.852 V there (`signoff sim signoff/boostpump.toml openloop --corner ss_cold --at vdd=1.14`).
