* Plate phase driver

.subckt pd_inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w=wp l=0.13u
* twice the nmos width for balanced edges
xn y a vss vss sg13_lv_nmos w=wn l=0.13u
.ends pd_inv

.subckt pd_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
* drives one buffer input of at most 6 fF
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a m vss sg13_lv_nmos w=1u l=0.13u
* stacked pair at twice the inverter width
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u
.ends pd_nand

.subckt pd_nor a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
* stacked pair at four times the nmos width
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pd_nor

* One step of the plate sequence. Long channels make a delay that tracks
* the plate buffers over process and temperature.
.subckt pd_delay a y vdd vss c=8f
xp1 m a vdd vdd sg13_lv_pmos w=0.5u l=0.5u
* long and narrow, about 0.3 ns per stage at tt with 8 fF
xn1 m a vss vss sg13_lv_nmos w=0.3u l=0.5u
cm m vss {c}
xp2 y m vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xn2 y m vss vss sg13_lv_nmos w=0.3u l=0.5u
cy y vss {c}
.ends pd_delay

* Tapered buffer to a 4 pF plate at k=1. The buffer scales with its plate,
* so every plate of both pumps sees the same delay and edge.
.subckt pd_plate a y vdd vss k=1
xs1 a b vdd vss pd_inv wp={max(2u*k,0.3u)} wn={max(1u*k,0.15u)}
* taper of four from the gate output
xs2 b yn vdd vss pd_inv wp={max(8u*k,0.3u)} wn={max(4u*k,0.15u)}
xs3 yn y vdd vss pd_inv wp={32u*k} wn={16u*k}
* about 0.3 ns plate edge at tt into C1, under 1 ns with the transfer current
.ends pd_plate

.subckt phase_driver pha phb pra prb pl1a pl1b pl2a pl2b prga prgb vdd vss k=1
* input buffers
xia pha a0n vdd vss pd_inv
xib phb b0n vdd vss pd_inv
xia2 a0n a0 vdd vss pd_inv
xib2 b0n b0 vdd vss pd_inv

* three sequence steps for each group; the last one is longer, so the
* falling C2 node gates its partner's output switch hard before it refills
xda1 a0 a1 vdd vss pd_delay
xda2 a1 a2 vdd vss pd_delay
xda3 a2 a3 vdd vss pd_delay c=50f
xdb1 b0 b1 vdd vss pd_delay
xdb2 b1 b2 vdd vss pd_delay
xdb3 b2 b3 vdd vss pd_delay c=50f

* C1 plates rise last and fall first, C2 plates overlap. The late step
* drives the upper nmos of each nand, so its stack node never floats below VSS
xg1a a3 a0 g1a vdd vss pd_nand
xg2b a1 a2 g2b vdd vss pd_nor
xg1b b3 b0 g1b vdd vss pd_nand
xg2a b1 b2 g2a vdd vss pd_nor

* plate buffers
xp1a g1a pl1a vdd vss pd_plate k={k}
xp2b g2b pl2b vdd vss pd_plate k={k/2}
xp1b g1b pl1b vdd vss pd_plate k={k}
xp2a g2a pl2a vdd vss pd_plate k={k/2}

* precharge gate buffers
xra1 pra ran vdd vss pd_inv
xra2 ran prga vdd vss pd_inv wp=2u wn=1u
* drives the pull-down and bootstrap gates of one branch, about 15 fF
xrb1 prb rbn vdd vss pd_inv
xrb2 rbn prgb vdd vss pd_inv wp=2u wn=1u

* estimated wiring to the plates
cw1a pl1a vss {20f*k}
cw1b pl1b vss {20f*k}
cw2a pl2a vss {15f*k}
cw2b pl2b vss {15f*k}
.ends phase_driver
