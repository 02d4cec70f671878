* Boost pump top level

* The deck includes this file with circuit/pump_core_loads.sp,
* circuit/controller_io.sp and the kit's standard cells, and defines the
* co-simulation model controller_vvp.

* Wiring of the phase drivers to their plates and precharge gates
.subckt plate_wiring pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b prga prgb aprga aprgb vss
cw1a pl1a vss 20f
cw1b pl1b vss 20f
cw2a pl2a vss 15f
cw2b pl2b vss 15f
caw1a apl1a vss 5f
caw1b apl1b vss 5f
caw2a apl2a vss 4f
caw2b apl2b vss 4f
cwga prga vss 5f
cwgb prgb vss 5f
cawga aprga vss 5f
cawgb aprgb vss 5f
.ends plate_wiring

.subckt boostpump vdd vddd vss clk rst_n en range trim3 trim2 trim1 trim0 vref vout
* controller and its interface cells
xctl vddd vss clk rst_n en range dec ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk controller_io vddd={vddd}

* plate and precharge gate drivers, the auxiliary one scaled to its quarter-size capacitors
* The auxiliary delay steps are retimed so its plates rise before the main ones and fall after them.
xdm ph_a ph_b pr_a pr_b pl1a pl1b pl2a pl2b prga prgb vdd vss phase_driver k=1
xda aph_a aph_b apr_a apr_b apl1a apl1b apl2a apl2b aprga aprgb vdd vss phase_driver k=0.25 early=0.6 late=2.0 last=0.55

* main and auxiliary pump
xcore vdd vss vouta voutb vout vwell en pl1a pl1b pl2a pl2b prga prgb apl1a apl1b apl2a apl2b aprga aprgb
+ n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core

* output switch currents
vma vouta vout 0
vmb voutb vout 0

* junctions and wiring of the core on the nodes that it brings out
xloads vss vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core_loads

* wiring estimates of the phase drivers to their plates and precharge gates
xwire pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b prga prgb aprga aprgb vss plate_wiring

* regulation loop
xdiv vout tap range trim3 trim2 trim1 trim0 vdd vss divider
xcmp tap vref cmp_clk dec vdd vss comparator

* estimated routing between blocks
ctap tap vss 5f
cdec dec vss 5f
cout vout vss 0.5p
* VOUT bus to the load and the divider, top metal over 0.5 mm
.ends boostpump
