# Well forward bias at start-up and in steady state

## What was seen

In CI of commit d922608 the start-up bench printed a worst well forward bias of 1.43 V at tt, at the
auxiliary output switch in the first auxiliary cycles, and 1.31 and 1.49 V at ss_cold and ff_hot.
While the pump was disabled, VWELL sat wherever the junctions left it, and the auxiliary first-stage
nodes, which are the wells of the main precharge switches, sat a threshold below VDD.

## Attempts

1. VWELL is pulled toward VDD while the pump is disabled, by an hv PMOS to VDD whose gate a weak
   cascoded pull-down takes to 0 V. The enable edge kicks the gate up through a capacitor so that the
   hold lets go before the auxiliary pump starts, and a PMOS from VWELL then keeps the gate on VWELL.
   The controller keeps the auxiliary precharges on in reset and while disabled, so the auxiliary
   first-stage nodes sit at VDD.
2. Each auxiliary switch has a well of its own, which a cross-coupled pair of small PMOS holds at the
   higher of its two terminals (VDD or N1, N1 or N2, N2 or VWELL).
3. The kick capacitor was made four times larger (216 fF) and the hold PMOS half as wide, after the
   first drawn core left the hold gate at 0.6 V after a restart and the hold held VWELL at 1.6 V
   against the auxiliary pump.

## Where it stands

In CI of commit edd29b1, after the supply ramp, the start-up bench on the drawn core gives 0.833 to
0.849 V at every corner and range, always at the well selector of an auxiliary precharge switch 27 ns
after enable, on the first auxiliary boost. The steady bench gives 0.34 to 0.39 V at tt and ss_cold
and 0.55 to 0.57 V at ff_hot, at the same device, on the first boost after a skipped cycle.

A selector conducts only once its source is a threshold above the well, and the plate edge lifts
the source by VDD in about 0.3 ns, faster than the selector can lift 43 fF of well and wiring. This
is the limit of a well that follows its own terminals. The wells of the main switches do not show
it, because the auxiliary nodes that hold them move with the same plate edges. The own rows on the
forward bias stay in signoff/pending with these figures.
