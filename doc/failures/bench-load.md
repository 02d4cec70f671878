# An ideal current load drove VOUT below ground

## What was seen

The first start-up run held VOUT at -0.3 V during the auxiliary lead, because a 10 uA current source
kept pulling it with nothing to stop it.

## Cause

The bench load was an ideal current source. A real load (the driver supplies of the sensor) takes no
current at 0 V.

## Fix

The load in every whole-circuit bench is 10 uA times tanh(VOUT / 50 mV): 10 uA above about 0.2 V,
falling to zero at 0 V. It draws 10 uA at every regulated and open-loop output level.
