* Plate phase driver

* Every device is sg13_hv, because a plate edge pulls its node past the rail
* through the flying capacitor. Wide devices are split into fingers of about
* 5 um, as they would be drawn.
.subckt pd_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng={max(1, floor(wp/5e-6 + 0.5))}
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng={max(1, floor(wn/5e-6 + 0.5))}
.ends pd_inv

* The later input drives the upper NMOS, so the stack node already sits at VSS
* when the output is pulled low.
.subckt pd_nand a b y vdd vss wp=1u wn=1u
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u
xna y a m vss sg13_hv_nmos w={wn} l=0.45u
xnb m b vss vss sg13_hv_nmos w={wn} l=0.45u
.ends pd_nand

* Widths and MIM areas scale with k, and early, late and last scale the MIMs of
* the first, second and last steps. No width is below 1.2 um at k=1, which keeps
* every auxiliary device at 0.3 um or more.
* The auxiliary plates carry the main switch wells, so the auxiliary driver must
* raise each plate before its main partner and lower it after. Its shorter first
* and last steps and longer second step do that (k=0.25, early=0.6, late=2.0,
* last=0.55 in the top level).
.subckt phase_driver pha phb pra prb pl1a pl1b pl2a pl2b prga prgb vdd vss k=1 early=1 late=1 last=1
* sequence steps of each group
* At tt (1.14 V) the main plates cross mid-rail about 3.3, 5.0, 6.9 and 8.7 ns
* after a phase edge, and at ss_cold about 4.3, 6.1, 8.8 and 10.9 ns. The C2
* buffer has one stage more than the C1 buffer, which sets most of the first
* gap. The last step holds the partner C1 low after its C2 falls, so the falling
* C2 node lets the output switch conduct before the partner refills it.
xa1 pha a1 vdd vss pd_inv wp={8u*k} wn={2u*k}
* weak NMOS into the MIM delays the rising C2, strong PMOS keeps the falling C2 early
xca1 a1 vss cap_cmim w={10.5u*sqrt(k*early)} l={10.5u*sqrt(k*early)}
xa2 a1 a2 vdd vss pd_inv wp={4u*k} wn={1.2u*k}
* its NMOS sets the C2 overlap, its PMOS part of the last step
xca2 a2 vss cap_cmim w={5.2u*sqrt(k*late)} l={5.2u*sqrt(k*late)}
xa3 a2 a3 vdd vss pd_inv wp={2u*k} wn={2u*k}
xa4 a3 a4 vdd vss pd_inv wp={2u*k} wn={2u*k}
* its PMOS into the MIM is the last step
xca4 a4 vss cap_cmim w={6.6u*sqrt(k*last)} l={6.6u*sqrt(k*last)}

xb1 phb b1 vdd vss pd_inv wp={8u*k} wn={2u*k}
xcb1 b1 vss cap_cmim w={10.5u*sqrt(k*early)} l={10.5u*sqrt(k*early)}
xb2 b1 b2 vdd vss pd_inv wp={4u*k} wn={1.2u*k}
xcb2 b2 vss cap_cmim w={5.2u*sqrt(k*late)} l={5.2u*sqrt(k*late)}
xb3 b2 b3 vdd vss pd_inv wp={2u*k} wn={2u*k}
xb4 b3 b4 vdd vss pd_inv wp={2u*k} wn={2u*k}
xcb4 b4 vss cap_cmim w={6.6u*sqrt(k*last)} l={6.6u*sqrt(k*last)}

* C1 plates rise last and fall first, C2 plates overlap
* Each NAND drives only the first buffer stage, so the slow step edges see a
* small gate.
xg1a a4 pha g1a vdd vss pd_nand wp={2u*k} wn={2u*k}
xg2b a3 a1 h2b vdd vss pd_nand wp={2u*k} wn={2u*k}
xg1b b4 phb g1b vdd vss pd_nand wp={2u*k} wn={2u*k}
xg2a b3 b1 h2a vdd vss pd_nand wp={2u*k} wn={2u*k}

* C1 plate buffers
* The last stage gives 10-90 % edges of 0.91 ns rising and 0.53 ns falling at
* ss_cold, into C1 in series with C2 plus the bottom plate and wiring. The middle
* stage has a wide NMOS, so the large PMOS turns on within a short edge.
xp1a1 g1a p1a1 vdd vss pd_inv wp={10u*k} wn={4u*k}
xp1a2 p1a1 p1a2 vdd vss pd_inv wp={40u*k} wn={35u*k}
xp1a3 p1a2 pl1a vdd vss pd_inv wp={260u*k} wn={90u*k}
xp1b1 g1b p1b1 vdd vss pd_inv wp={10u*k} wn={4u*k}
xp1b2 p1b1 p1b2 vdd vss pd_inv wp={40u*k} wn={35u*k}
xp1b3 p1b2 pl1b vdd vss pd_inv wp={260u*k} wn={90u*k}

* C2 plate buffers
* The last stage is wider than its 0.34 ns edges at ss_cold need, because it
* carries the output transfer while the plate is high.
xp2a1 h2a p2a1 vdd vss pd_inv wp={4u*k} wn={2u*k}
xp2a2 p2a1 p2a2 vdd vss pd_inv wp={16u*k} wn={6u*k}
xp2a3 p2a2 p2a3 vdd vss pd_inv wp={70u*k} wn={50u*k}
xp2a4 p2a3 pl2a vdd vss pd_inv wp={350u*k} wn={120u*k}
xp2b1 h2b p2b1 vdd vss pd_inv wp={4u*k} wn={2u*k}
xp2b2 p2b1 p2b2 vdd vss pd_inv wp={16u*k} wn={6u*k}
xp2b3 p2b2 p2b3 vdd vss pd_inv wp={70u*k} wn={50u*k}
xp2b4 p2b3 pl2b vdd vss pd_inv wp={350u*k} wn={120u*k}

* precharge gate buffers
* A precharge gate is coupled to its N1 through the bootstrap PMOS, so it is
* buffered here in hv and the controller's kit buffers see only hv gates. The
* main and auxiliary gates share one size, since the 12.5 ns window leaves the
* edge time uncritical.
xqa1 pra qa vdd vss pd_inv wp=1u wn=0.5u
xqa2 qa prga vdd vss pd_inv wp=4u wn=2u
xqb1 prb qb vdd vss pd_inv wp=1u wn=0.5u
xqb2 qb prgb vdd vss pd_inv wp=4u wn=2u
.ends phase_driver
