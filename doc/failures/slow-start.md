# Output switch cut off early, so the start-up was slow

## What was seen

In the first whole-circuit start-up at tt, range 1, VOUT rose at only 0.37 V/us after the main pump
started. Each boosted N2 delivered from about 3.2 V down to 2.8 V and then stopped, even with VOUT at
0.5 V.

## Cause

Each output switch is gated by the other branch's N2, which refills to about 2 VDD soon after its own
plate falls. The switch therefore stops once its source is within one threshold of that level. The
well sits on VWELL, above the source, and raises the threshold to about 0.95 V.

## Fix

The last step of the plate sequence (the partner's C2 plate falling to the C1 plate rising) was made
longer, about 2 ns at tt, so the partner N2 stays low while the boosted N2 dumps into VOUT. The
output switches were widened from 40 um to 60 um. In the pump-core transient at tt with VOUT at 1 V,
the output rose 0.94 V/us against 0.58 V/us before. The other branch still refills in the rest of
the half cycle.
