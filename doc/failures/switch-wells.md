# Switch wells on VWELL left the switches without drive

## What was seen

Operating points of a 10 um sg13_hv_pmos with 1.14 V of gate drive and 0.1 V across it, at ss, -20 C:

| Well voltage | Threshold | Current |
|---|---|---|
| at the source (VDD) | 0.72 V | 42 uA |
| 2 VDD | 1.11 V | 1.6 uA |
| 2.4 VDD | 1.24 V | 0.03 uA |

At tt the same steps gave 60, 11 and 2.1 uA. The plan put every transfer and precharge PMOS in
VWELL, about 3 VDD. The precharge switch conducts from VDD with its well 2 VDD above its source, and
the stage-2 input switch conducts at about 2 VDD with its well 1 VDD above. Both would be off at
ss_cold, and widening them by 25 times would load the pump nodes with their own gate charge.

## Cause

The body effect of the thick-oxide PMOS is large, about 0.4 V of threshold for 1.1 V of reverse
bias, and a fixed well at the highest level of the cycle biases a switch hardest exactly when it must
conduct.

## Fix

The auxiliary pump runs on the main pump's phases after its lead, including every skipped cycle, so
its nodes follow the main nodes. Each main switch has its n-well on the auxiliary node that matches
the highest node it meets: the precharge PMOS and its bootstrap PMOS on the auxiliary N1 (VDD while
precharging, 2 VDD while boosted), the stage-2 input switch and its control PMOS on the auxiliary N2.
Only the output switches keep VWELL. The auxiliary nodes carry no load but wells and the VWELL
leakage, so they sit at or slightly above the main nodes, and the worst well forward bias is printed
by the start-up and steady benches.
