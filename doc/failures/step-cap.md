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
same deck cut to 0.8 us ran through, so the stop depends on the time-step history and could not be
reproduced to test a remedy. CI of the same commit, on the extracted core, had no stop. The case
stays open in signoff/pending.
