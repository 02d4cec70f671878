Select pins moved through real edges on divider and comparator

* Every select pin rises and falls once through 1 kohm with a 0.1 ns edge, and the
* trim code ends at +7. The comparator decides once before and once after the pins
* move, with VOUT held between the thresholds of codes 0 and +7 in the 2.0 V range,
* so it must read high and then low.
.option method=gear reltol=1e-4

* supplies through the package and wiring resistance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2
vdsup vddd_source 0 {vddd}
rdsup vddd_source vddd 2

* output 2.05 V, reference
vvout vout_source 0 2.05
rvout vout_source vout 100
vref vref_source 0 {vref}
rref vref_source vref 5k
cref vref 0 2p

* select pins
vtrim0 trim0_source 0 pwl(0 0 16n 0 16.1n {vddd} 24n {vddd} 24.1n 0 27n 0 27.1n {vddd})
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 0 17.5n 0 17.6n {vddd} 25n {vddd} 25.1n 0 28.5n 0 28.6n {vddd})
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 0 19n 0 19.1n {vddd} 26n {vddd} 26.1n 0 30n 0 30.1n {vddd})
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 pwl(0 0 20.5n 0 20.6n {vddd} 22n {vddd} 22.1n 0)
rtrim3 trim3_source trim3 1k
vrange range_source 0 pwl(0 0 21.5n 0 21.6n {vddd} 23n {vddd} 23.1n 0)
rrange range_source range 1k

* comparator clock through the controller's kit buffer, a decision at 3 ns and at 45 ns
vclk clk_source 0 pwl(0 0 3n 0 3.1n {vddd} 15.5n {vddd} 15.6n 0 45n 0 45.1n {vddd})
xclk cmp_clk clk_source vddd 0 sg13g2_buf_2
cwclk cmp_clk 0 5f

* divider and comparator with the routing estimates of the top level
xdiv vout tap range trim3 trim2 trim1 trim0 vdd 0 divider
xcmp tap vref cmp_clk dec vdd 0 comparator
ctap tap 0 5f
cdec dec 0 5f

* decision into the controller's kit buffer
xdec dec_logic dec vddd 0 sg13g2_buf_1
cdeclogic dec_logic 0 6f

.tran 10p 52n 0 50p

.control
save all
run
shell sh $ROOT/tools/ngspice_cpu.sh
listing e > listing.txt
write trimpin.raw
.endc
.end
