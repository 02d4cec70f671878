* Boost pump top level

* The deck includes this file with circuit/pump_core_loads.sp,
* circuit/controller_io.sp and the kit's standard cells, and defines the
* co-simulation model controller_vvp.

* Wiring of the phase drivers to their plates
.subckt plate_wiring pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b vss
cw1a pl1a vss 20f
cw1b pl1b vss 20f
cw2a pl2a vss 15f
cw2b pl2b vss 15f
caw1a apl1a vss 5f
caw1b apl1b vss 5f
caw2a apl2a vss 4f
caw2b apl2b vss 4f
.ends plate_wiring

.subckt boostpump vdd vddd vss clk rst_n en range trim3 trim2 trim1 trim0 vref vout
* controller and its interface cells
xctl vddd vss clk rst_n en range dec ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk controller_io vddd={vddd}

* plate drivers, the auxiliary one scaled to its quarter-size capacitors
xdm ph_a ph_b pl1a pl1b pl2a pl2b vdd vss phase_driver k=1
xda aph_a aph_b apl1a apl1b apl2a apl2b vdd vss phase_driver k=0.25

* main and auxiliary pump; the precharge gates take the controller's buffers directly
xcore vdd vss vouta voutb vout vwell en pl1a pl1b pl2a pl2b pr_a pr_b apl1a apl1b apl2a apl2b apr_a apr_b
+ n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core

* output switch currents
vma vouta vout 0
vmb voutb vout 0

* junctions and wiring of the core on the nodes that it brings out
xloads vss vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core_loads

* wiring estimates of the phase drivers to their plates
xwire pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b vss plate_wiring

* regulation loop
xdiv vout tap range trim3 trim2 trim1 trim0 vdd vss divider
xcmp tap vref cmp_clk dec vdd vss comparator

* estimated routing between blocks
ctap tap vss 5f
cdec dec vss 5f
cout vout vss 0.5p
* VOUT bus to the load and the divider, top metal over 0.5 mm
.ends boostpump
