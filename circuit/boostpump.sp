* Boost pump top level

* The deck includes this file with circuit/controller_io.sp and the kit's
* standard cells, and defines the co-simulation model controller_vvp.
.subckt boostpump vdd vddd vss clk rst_n en range trim3 trim2 trim1 trim0 vref vout
* controller and its interface cells
xctl vddd vss clk rst_n en range dec ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk controller_io vddd={vddd}

* plate drivers, the auxiliary one scaled to its quarter-size capacitors
xdm ph_a ph_b pr_a pr_b pl1a pl1b pl2a pl2b prga prgb vdd vss phase_driver k=1
xda aph_a aph_b apr_a apr_b apl1a apl1b apl2a apl2b aprga aprgb vdd vss phase_driver k=0.25

* main and auxiliary pump
xcore vdd vss vout vwell pl1a pl1b pl2a pl2b prga prgb apl1a apl1b apl2a apl2b aprga aprgb pump_core

* regulation loop
xdiv vout tap range trim3 trim2 trim1 trim0 vdd vss divider
xcmp tap vref cmp_clk dec vdd vss comparator

* estimated routing between blocks
ctap tap vss 5f
cdec dec vss 5f
cout vout vss 0.5p
* VOUT bus to the load and the divider, top metal over 0.5 mm
.ends boostpump
