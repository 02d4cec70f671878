# lv nodes above their supply

## What was seen

In CI of commit d922608 the largest lv terminal pair was 1.231, 1.299 and 1.445 V at ss_cold, tt and
ff_hot, always about 100 mV above that corner's supply, at the second PMOS of an auxiliary delay
cell. At ff_hot the supply equals the 1.32 V limit.

## Cause

An input edge couples through a device's gate-to-drain capacitance into its output before the
device that pulls the other way has turned on. The long-channel delay devices had about 1 fF of
channel capacitance against an 8 fF load, which kicked their outputs about 100 mV past the rail.
Every switching lv node does this to some degree, the kit's own cells included.

## Attempts

1. Each delay step is now a minimum inverter (0.3/0.15 um by 0.13 um) into a MIM load of 13 to
   37 fF, so its own capacitance is under 2 % of the load. The overshoot moved elsewhere. In the
   start-up at tt (`signoff sim signoff/boostpump.toml startup --corner tt --at range_sel=1` on the files that
   went into commit f86f563) the worst own node was a NAND of the auxiliary driver at 1.348 V, between the output and
   its stack node, which the earlier-arriving input pulled below VSS.
2. The later input of every NAND now drives the upper NMOS, as in the landed driver, so the stack
   node is held at VSS when the output is released. The worst own node then was the enable inverter
   in the core, 1.40 to 1.46 V at the enable edge on the drawn core (the same command at tt,
   ss_cold and ff_hot, commit 3ccd642), because the EN wiring couples
   into the enable-bar wiring beside it.
3. The enable inverter is stronger and its output has a 54 fF load to VDD. The start-up at tt on the
   drawn core then gave 1.294 V for the project's own blocks (same command, commit 8d6dbc6), and
   the steady runs at tt in both ranges 1.284 V, at the last sequence step of the auxiliary driver.

At ff_hot the steady bench on the drawn core still gives 1.41 V for the project's own blocks, at the
auxiliary driver's C2 plate buffer (`signoff sim signoff/boostpump.toml steady --corner ff_hot --at
range_sel=0`, commit 41fee1f). The main switch wells sit on the auxiliary nodes, and their junctions
move those nodes, which pull the small plate below VSS through the auxiliary C2. A driver of twice the
size moved the maximum to the last sequence step (1.410 V) and was not kept.

The phase drivers have been sg13_hv since commit e237fab, and the worst own lv device is now in the
comparator (design failure note on the phase drivers in sg13_hv).

## The kit's cells

The `kitcells` bench drives a lone sg13g2_buf_2 and a lone sg13g2_inv_1 with the 100 ps edges of the
co-simulation bridge, on a 1.32 V supply at ff_hot. The buffer reached 1.346 V (drain to source of its
output NMOS) and the inverter 1.345 V (`signoff sim signoff/boostpump.toml kitcells --corner
ff_hot`). The controller's interface cells are such kit cells, so the lv stress rows cannot be met at
ff_hot while the lv logic runs from a 1.32 V supply, and they stay in signoff/pending. In CI of commit
edd29b1 the rows gave 1.25 to 1.29 V at ss_cold and tt and 1.41 V at ff_hot, where the worst device
is one of the project's own, in the auxiliary phase driver. The benches
print the project's own blocks apart (`lv_own_max_v`), and CI prints both for every corner.
