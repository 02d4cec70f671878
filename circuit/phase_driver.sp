* Plate phase driver

.subckt pd_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends pd_inv

.subckt pd_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
* drives one buffer input of at most 10 fF
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a m vss sg13_lv_nmos w=1u l=0.13u
* stacked pair at twice the inverter width
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u
.ends pd_nand

* One inverting step of the plate sequence
* A minimum inverter into a MIM load sets the delay. Its own gate and overlap
* capacitance is under 2 % of the load, so an input edge cannot kick the
* output past the rail.
.subckt pd_step a y vdd vss side=4u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.3u l={l}
xn y a vss vss sg13_lv_nmos w=0.15u l={l}
xc y vss cap_cmim w={side} l={side}
.ends pd_step

.subckt phase_driver pha phb pl1a pl1b pl2a pl2b vdd vss k=1
* sequence steps of each group
* At tt the plates move about 0.6, 1.5, 2.1 and 5.2 ns after a phase edge. The last step holds the partner C1 low after its C2 falls, so the falling
* C2 node lets the output switch conduct before the partner refills it.
xa1 pha a1 vdd vss pd_step side=5u
xa2 a1 a2 vdd vss pd_step side=3u
xa3 a2 a3 vdd vss pd_step side=3u
xa4 a3 a4 vdd vss pd_step side=3u
xb1 phb b1 vdd vss pd_step side=5u
xb2 b1 b2 vdd vss pd_step side=3u
xb3 b2 b3 vdd vss pd_step side=3u
xb4 b3 b4 vdd vss pd_step side=3u

* C1 plates rise last and fall first, C2 plates overlap. The late step
* drives the upper nmos of each nand, so its stack node never floats below VSS
xg1a a4 pha g1a vdd vss pd_nand
xg2b a3 a1 h2b vdd vss pd_nand
xg1b b4 phb g1b vdd vss pd_nand
xg2a b3 b1 h2a vdd vss pd_nand

* C1 plate buffers, a taper of four to the 6 pF plate at k=1
xp1a1 g1a p1a1 vdd vss pd_inv wp={max(2u*k,0.3u)} wn={max(1u*k,0.15u)}
xp1a2 p1a1 p1a2 vdd vss pd_inv wp={max(8u*k,0.3u)} wn={max(4u*k,0.15u)}
xp1a3 p1a2 pl1a vdd vss pd_inv wp={32u*k} wn={16u*k}
xp1b1 g1b p1b1 vdd vss pd_inv wp={max(2u*k,0.3u)} wn={max(1u*k,0.15u)}
xp1b2 p1b1 p1b2 vdd vss pd_inv wp={max(8u*k,0.3u)} wn={max(4u*k,0.15u)}
xp1b3 p1b2 pl1b vdd vss pd_inv wp={32u*k} wn={16u*k}

* C2 plate buffers, a taper of four to the 2.4 pF plate at k=1
* The last stage is as wide as the C1 one's half, although its plate is half
* the size, because it carries the output transfer while the plate is high.
xp2a1 h2a p2a1 vdd vss pd_inv wp={max(4u*k,0.3u)} wn={max(2u*k,0.15u)}
xp2a2 p2a1 pl2a vdd vss pd_inv wp={16u*k} wn={8u*k}
xp2b1 h2b p2b1 vdd vss pd_inv wp={max(4u*k,0.3u)} wn={max(2u*k,0.15u)}
xp2b2 p2b1 pl2b vdd vss pd_inv wp={16u*k} wn={8u*k}
.ends phase_driver
