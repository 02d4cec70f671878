* Boost pump core

* One branch of a two-stage pump with PMOS charge-transfer switches. The
* wells of the transfer and precharge switches sit on the matching nodes of
* the auxiliary pump, which runs on the same phases with light loads.
.subckt pump_branch n1 n2 n1x n2x vout vdd vss pl1 pl2 prg w1 w2 wout
* flying capacitors, bottom plate on the driver
xc1 n1 pl1 cap_cmim w=51.6u l=51.6u
* C1 4.0 pF, twice C2 so stage 1 sags half as far
xc2 n2 pl2 cap_cmim w=36.5u l=36.5u
* C2 2.0 pF sets the packet, 45 mV of ripple at tt in the 2.6 V range

* estimated plate parasitics, the MIM model has none
cb1 pl1 vss 60f
* C1 bottom plate, Metal5 over substrate with fringe, 1.5 % of C
cb2 pl2 vss 30f
* C2 bottom plate, 1.5 % of C
ct1 n1 vss 40f
* N1 wiring to switches and top plate fringe, 1 % of C
ct2 n2 vss 30f
* N2 wiring, 1.5 % of C

* bootstrapped precharge of n1 to vdd
xmpc n1 g vdd w1 sg13_hv_pmos w=40u l=0.4u ng=8
* sized to refill C1 in the 12.5 ns window, its well at vdd level then
xmb n1 prg g w1 sg13_hv_pmos w=2u l=0.4u
* ties g to n1 outside the precharge window, so g follows n1 up and down. A
* gate at vdd leaves only 0.25 V of drive, and g then strands above its well
xmnd g prg vss vss sg13_hv_nmos w=4u l=0.45u
* sized to pull g from 2 vdd to 0 in a few ns
cg g vss 10f
* estimated wiring of g

* stage-2 input switch and its control inverter
xmi n2 c n1 w2 sg13_hv_pmos w=20u l=0.4u ng=4
* sized for about 1.5 kOhm, 2 ns on C1 in series with C2
xmcp c n1 n2 w2 sg13_hv_pmos w=2u l=0.4u
* lifts c to n2 while n2 is boosted
xmcn c n1 n1x n1x sg13_hv_nmos w=2u l=0.45u
* isolated p-well on its own source, so the drain sees at most n2 - n1x
cpw n1x wout 12f
* isolated p-well of xmcn to its deep n-well on wout, 6 um by 4 um
cnw wout vss 11f
* that deep n-well to the substrate
cc c vss 5f
* estimated wiring of c

* output switch, gated by the other branch's n2
xmo vout n2x n2 wout sg13_hv_pmos w=60u l=0.4u ng=12
* wide because the well sits above its source, which costs 0.3 V of threshold
.ends pump_branch

* Well junctions of the main switches, loading the auxiliary nodes. The
* n-well extents are estimated from a compact finger layout, and each junction
* is taken at 2 V of reverse bias from the kit's n-well to substrate diode.
.subckt pump_wells w1 w2 vss
cw1 w1 vss 16f
* 12 um by 8 um well of xmpc and xmb
cw2 w2 vss 12f
* 8 um by 8 um well of xmi and xmcp
.ends pump_wells

.subckt pump_core vdd vss vout vwell pl1a pl1b pl2a pl2b prga prgb apl1a apl1b apl2a apl2b aprga aprgb
* main pump, C1A and C2B on one phase group, C1B and C2A on the other
xa n1a n2a n1b n2b vout vdd vss pl1a pl2a prga an1a an2a vwell pump_branch
xb n1b n2b n1a n2a vout vdd vss pl1b pl2b prgb an1b an2b vwell pump_branch
xwa an1a an2a vss pump_wells
xwb an1b an2b vss pump_wells
cwo vwell vss 25f
* 16 um by 10 um wells of the two output switches

* auxiliary pump, same form, wells on its own nodes
xaa an1a an2a an1b an2b vwell vdd vss apl1a apl2a aprga an1a an2a vwell aux_branch
xab an1b an2b an1a an2a vwell vdd vss apl1b apl2b aprgb an1b an2b vwell aux_branch
xcw vwell vss cap_cmim w=18u l=18u
* 0.5 pF holds vwell between aux packets

* clamp keeps vwell - vout below 3.3 V at start-up and after disable
xd1 k1 k1 vwell vwell sg13_hv_pmos w=20u l=0.45u
xd2 k2 k2 k1 k1 sg13_hv_pmos w=20u l=0.45u
xd3 k3 k3 k2 k2 sg13_hv_pmos w=20u l=0.45u
xd4 vout vout k3 k3 sg13_hv_pmos w=20u l=0.45u
* four wide diodes in own wells; narrow ones let VWELL reach 3.34 V above
* VOUT at tt while the auxiliary pump charged it with VOUT still at 0 V
.ends pump_core

.subckt aux_branch n1 n2 n1x n2x vout vdd vss pl1 pl2 prg w1 w2 wout
xc1 n1 pl1 cap_cmim w=26u l=26u
* 1.0 pF carries the main xmpc well with it, boost ratio above the main pump
xc2 n2 pl2 cap_cmim w=18.3u l=18.3u
* 0.5 pF carries the main xmi well
cb1 pl1 vss 15f
cb2 pl2 vss 8f
ct1 n1 vss 10f
ct2 n2 vss 8f
xmpc n1 g vdd w1 sg13_hv_pmos w=6u l=0.4u
* refills C1 and the main well within the window
xmb n1 prg g w1 sg13_hv_pmos w=1u l=0.4u
xmnd g prg vss vss sg13_hv_nmos w=2u l=0.45u
xmi n2 c n1 w2 sg13_hv_pmos w=4u l=0.4u
xmcp c n1 n2 w2 sg13_hv_pmos w=1u l=0.4u
xmcn c n1 n1x n1x sg13_hv_nmos w=1u l=0.45u
cpw n1x wout 7f
cnw wout vss 9f
xmo vout n2x n2 wout sg13_hv_pmos w=2u l=0.4u
* vwell takes only leakage and the clamp
.ends aux_branch
