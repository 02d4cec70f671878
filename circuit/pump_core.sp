* Boost pump core

* The core holds kit devices only. Its well junctions and the wiring
* estimates sit at the level above, on the nodes that it brings out.

* One branch of a two-stage pump with PMOS charge-transfer switches. The
* wells of the transfer and precharge switches sit on the matching nodes of
* the auxiliary pump, which runs on the same phases with light loads.
.subckt pump_branch n1 n2 n1x n2x g gx vout vdd vss pl1 pl2 prg w1 w2 wout
* flying capacitors, bottom plate on the driver
xc1 n1 pl1 cap_cmim w=63.2u l=63.2u
* C1 6.0 pF, two and a half times C2, so stage 1 sags less than half as far
xc2 n2 pl2 cap_cmim w=40u l=40u
* C2 2.4 pF sets the packet; 2.0 pF left the extracted open-loop output at
* ss_cold within 20 mV of its limit

* bootstrapped precharge of n1 to vdd
xmpc n1 g vdd w1 sg13_hv_pmos w=40u l=0.4u ng=8
* sized to refill C1 in the 12.5 ns window
xmb n1 prg g w1 sg13_hv_pmos w=2u l=0.4u
* ties g to n1 outside the precharge window, so g follows n1 up and down
xmnd g prg vss vss sg13_hv_nmos w=4u l=0.45u
* pulls g from 2 vdd to 0 in a few ns

* stage-2 input switch and its control inverter
xmi n2 c n1 w2 sg13_hv_pmos w=20u l=0.4u ng=4
* about 1.5 kOhm, 2 ns on C1 in series with C2
xmcp c n1 n2 w2 sg13_hv_pmos w=2u l=0.4u
* lifts c to n2 while n2 is boosted
xmcn c n1 gx gx sg13_hv_nmos w=2u l=0.45u
* The source sits on the partner's precharge gate, which is at vdd like the
* partner n1 except in its precharge pulse, where it falls to 0 and gives this
* switch twice the gate drive while its n2 refills. Its isolated p-well
* follows the source, so the drain sees at most n2 - vdd.

* output switch and its control inverter
* The gate falls to this branch's own n1, which sits at vdd while its n2 is
* boosted, a full vdd below the partner n2 that used to drive it.
xmo vout go n2 wout sg13_hv_pmos w=40u l=0.4u ng=8
* Its gate capacitance loads n2 while it conducts, so a wider switch lowers the
* open-loop output: 60 um gave 29 mV less than 40 um at ss_cold.
xgp go n1x n2x wout sg13_hv_pmos w=8u l=0.4u
* lifts the 70 fF gate to the partner n2 within the 0.6 ns before this plate falls
xgn go n1x n1 n1 sg13_hv_nmos w=4u l=0.45u
* isolated p-well on n1, so the drain sees at most n2x - n1
.ends pump_branch

* One branch of the auxiliary pump. Each switch has its own well, which a
* cross-coupled pair holds at the higher of its two terminals.
.subckt aux_branch n1 n2 n1x n2x vout vdd vss pl1 pl2 prg w1 w2 wo
xc1 n1 pl1 cap_cmim w=26u l=26u
* 1.0 pF carries the main xmpc well with it, boost ratio above the main pump
xc2 n2 pl2 cap_cmim w=18.3u l=18.3u
* 0.5 pF carries the main xmi well

* precharge
xmpc n1 g vdd w1 sg13_hv_pmos w=6u l=0.4u
* refills C1 and the main well within the window
xmb n1 prg g w1 sg13_hv_pmos w=1u l=0.4u
xmnd g prg vss vss sg13_hv_nmos w=2u l=0.45u

* stage-2 input switch
xmi n2 c n1 w2 sg13_hv_pmos w=4u l=0.4u
xmcp c n1 n2 w2 sg13_hv_pmos w=1u l=0.4u
xmcn c n1 n1x n1x sg13_hv_nmos w=1u l=0.45u

* output switch
xmo vout n2x n2 wo sg13_hv_pmos w=2u l=0.4u
* vwell takes only leakage, the hold and the clamp

* well selectors, each small against the junctions that it charges
xs1v w1 n1 vdd w1 sg13_hv_pmos w=1u l=0.4u
xs1n w1 vdd n1 w1 sg13_hv_pmos w=1u l=0.4u
xs2a w2 n2 n1 w2 sg13_hv_pmos w=1u l=0.4u
xs2b w2 n1 n2 w2 sg13_hv_pmos w=1u l=0.4u
xsoa wo vout n2 wo sg13_hv_pmos w=1u l=0.4u
xsob wo n2 vout wo sg13_hv_pmos w=1u l=0.4u
.ends aux_branch

.subckt pump_core vdd vss vouta voutb vout vwell en pl1a pl1b pl2a pl2b prga prgb
+ apl1a apl1b apl2a apl2b aprga aprgb n1a n1b n2a n2b an1a an1b an2a an2b
+ aw1a aw1b aw2a aw2b awoa awob ga gb
* main pump, C1A and C2B on one phase group, C1B and C2A on the other
* Each output switch has its own VOUT pin, joined at the level above, so the
* benches can see each switch's current.
xa n1a n2a n1b n2b ga gb vouta vdd vss pl1a pl2a prga an1a an2a vwell pump_branch
xb n1b n2b n1a n2a gb ga voutb vdd vss pl1b pl2b prgb an1b an2b vwell pump_branch

* auxiliary pump
xaa an1a an2a an1b an2b vwell vdd vss apl1a apl2a aprga aw1a aw2a awoa aux_branch
xab an1b an2b an1a an2a vwell vdd vss apl1b apl2b aprgb aw1b aw2b awob aux_branch
xcw vwell vss cap_cmim w=18u l=18u
* 0.5 pF holds vwell between aux packets

* pull vwell toward vdd while disabled
* The enable edge kicks hg up to about vdd through xck, so the hold lets go
* before the auxiliary pump starts; xhu then keeps hg on vwell.
xh vdd hg vwell vwell sg13_hv_pmos w=1u l=1u
* charges VWELL to vdd within the power-up ramp, yet gives way to the
* auxiliary pump in the 0.2 V between the kicked hg and vdd
xhu hg vdd vwell vwell sg13_hv_pmos w=0.5u l=0.4u
xhc hg vdd hm hm sg13_hv_nmos w=0.5u l=0.45u
* cascode in an isolated p-well, so no terminal meets the whole of vwell
xhd hm enb vss vss sg13_hv_nmos w=0.3u l=2u
* weak, so at disable hg falls only as fast as xh drains vwell
xck hg en cap_cmim w=12u l=12u
* 216 fF against about 45 fF on hg, so the kick reaches 0.8 vdd
xen enb en vdd vdd sg13_hv_pmos w=1u l=0.4u
xenn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
* hv, because the en wiring kicks enb past the rails; its only load is xhd
xcenb enb vdd cap_cmim w=6u l=6u
* 54 fF holds enb near the rails while the en edge couples into it

* clamp keeps vwell - vout below 3.3 V at start-up and after disable
xd1 k1 k1 vwell vwell sg13_hv_pmos w=20u l=0.45u
xd2 k2 k2 k1 k1 sg13_hv_pmos w=20u l=0.45u
xd3 k3 k3 k2 k2 sg13_hv_pmos w=20u l=0.45u
xd4 vout vout k3 k3 sg13_hv_pmos w=20u l=0.45u
* four wide diodes in own wells; narrow ones let VWELL reach 3.34 V above
* VOUT at tt while the auxiliary pump charged it with VOUT still at 0 V
.ends pump_core
