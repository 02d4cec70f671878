# Precharge gate fell back while its node was boosted

## What was seen

In the first pump core, the precharge PMOS of each stage-1 node stayed on while its plate was high.
N1 then discharged back into VDD within about 5 ns of every boost, the stage delivered almost nothing,
and the supply current of the open-loop pump at tt reached 274 uA. This was seen in a transient of
the pump core and both phase drivers at tt, driven by pulse sources, before any controller was
attached.

## Cause

The bootstrap PMOS that lifts the precharge gate had its gate on VDD, as in the reference circuit.
With thick-oxide devices its threshold is about 0.62 V at tt, so a node boosted to 2.1 V left it
only about 0.25 V of overdrive and 6 uA of current. The precharge gate, coupled to N1 through the
large precharge switch, followed N1 down instead.

## Fix

The bootstrap PMOS gate is now driven by the precharge phase itself, the same net as the gate of the
pull-down NMOS. Outside the precharge window its gate is at 0 V, so the precharge gate follows N1 up
and down with full drive, and the precharge switch stays off while N1 is boosted. In the window its
gate is at VDD and the pull-down takes the precharge gate to 0 V. A first fix, which drove the
bootstrap gate from the inverted plate, cured the boost but left the precharge gate stranded about
0.6 V above VDD after each plate fall, where its junction forward-biased the well by 0.43 V (steady
bench at tt, range 1, before this change).
