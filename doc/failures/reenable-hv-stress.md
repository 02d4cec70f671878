# Input switch past 3.3 V on a re-enable with VOUT charged

## What was seen

The start-up bench in the 2.6 V range disables the pump for 200 ns and then for 1 us while it
regulates, and reads the largest hv pair from each disable to 1 us after its re-enable. On the circuit
of commit 9f0b74e, with the extracted core (`signoff sim signoff/boostpump.toml startup --at
range_sel=1` at the four corners), the main stage-2 input switch of branch A reached these
gate-to-body voltages, each in the precharge cycle of the restart:

| Corner | VOUT at the re-enable, 200 ns / 1 us | Largest hv pair, 200 ns / 1 us |
|---|---|---|
| tt | 2.507 / 2.250 V | 2.996 / 2.909 V |
| ss_cold | 2.517 / 2.236 V | 2.693 / 2.352 V |
| ff_hot | 2.519 / 2.200 V | 3.333 / 3.295 V |
| ff_cold | 2.585 / 2.231 V | 3.357 / 3.311 V |

At ff_cold after the 200 ns disable the gate sat at 0 V and the body, the auxiliary N2 of branch A,
at 3.33 V, with VWELL at 3.33 V and VOUT at 2.49 V. From 0 V the same switch stays lower, because
VOUT then holds VWELL down through the four-diode clamp, and the start-up row read 3.228 V at ff_cold
in the lead.

## Cause

In the precharge cycle the controller held the auxiliary plates in one state for 50 ns, with the
auxiliary N2 of branch A boosted, while both main precharges pulsed. Branch B's precharge pulls its
gate to 0 V, and the control inverter of branch A's input switch passes that gate to the switch
while branch A's N1 sits at VDD. In every run cycle that pulse comes while the auxiliary N2 of
branch A is at its low level, about 2 VDD. In the held precharge cycle it came under the boosted
level. With VOUT charged, the clamp leaves VWELL, and with it the boosted auxiliary N2, at the
auxiliary pump's own level, about 3.3 V at 1.32 V, so the pair passed 3.3 V.

## Fix

The auxiliary pump keeps its lead steps through the precharge cycle (commit 4c23d3b). It is in its
A state while branch B precharges and in its B state while branch A precharges, as in every run
cycle, so each precharge pulse reaches an input switch's gate only while that switch's well is low.
Each main precharge switch then also has its well on an auxiliary N1 that is not boosted. The core
and its layout are unchanged.

The same runs on commit 4c23d3b gave these figures, and the CI run of commit 5328311 gave the same:

| Corner | Largest hv pair, 200 ns / 1 us | Start-up row over the whole run | Well forward bias (own row) |
|---|---|---|---|
| tt | 2.632 / 2.350 V | 2.883 V | 0.882 V |
| ss_cold | 2.672 / 2.355 V | 2.737 V | 0.930 V |
| ff_hot | 2.623 / 2.562 V | 3.187 V | 0.860 V |
| ff_cold | 2.616 / 2.573 V | 3.228 V | 0.976 V |

In these 2.6 V range runs the start-up bench's well forward bias figures are the same as before
the fix at every corner, and its lv pairs are the same but at ss_cold, where the project's own
blocks reach 1.211 V instead of 1.205 V. In the 2.0 V range the CI run of commit 5328311 gives them
1.217 V at ss_cold, against 1.221 V in the CI run of commit 4fee1f6. The isolated p-well figure of the start-up bench (`body_fwd_max_v`, no row) rose at
tt from 0.865 to 0.981 V, at the output switch's control NMOS of branch A in the first main cycle
after a start from 0 V: branch B's N1 now precharges to 1.18 V instead of 1.05 V while branch
A's N1 still sits near 0.5 V, so that NMOS pulls the output switch's gate down to branch A's N1 before the first boost.
Its worst over the corners stays at 0.985 V (ss_cold, in the lead).

The steady bench starts through the same precharge cycle. In the CI run of commit 5328311 its well
forward bias at ff_cold is 0.441 V (2.0 V range), against 0.42 V in the CI run of commit 4fee1f6, and
its lv pairs moved by 6 mV or less and its hv pairs by 2 mV or less.
