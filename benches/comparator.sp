Comparator decisions on 1 mV steps with the controller's clock buffer

* The input steps between 1 mV above and 1 mV below the reference 15 ns before each
* clock edge, so every decision reverses the one before. The clock comes from the kit
* buffer that drives CMP_CLK in the circuit, and DEC drives the controller's buffer.
.option method=gear reltol=1e-4

* supplies through the package and wiring resistance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2
vdsup vddd_source 0 {vddd}
rdsup vddd_source vddd 2

* reference as in the circuit, input from a tap-like source
vref vref_source 0 {vref}
rref vref_source vref 5k
cref vref 0 2p
vin in_source 0 pwl(0 {vref+0.001} 55n {vref+0.001} 56n {vref-0.001} 105n {vref-0.001} 106n {vref+0.001}
+ 155n {vref+0.001} 156n {vref-0.001} 205n {vref-0.001} 206n {vref+0.001} 255n {vref+0.001} 256n {vref-0.001})
rin in_source tap 2k
ctap tap 0 1.8p

* clock every 50 ns, high for 12.5 ns, through the controller's kit buffer
vclk clk_source 0 pulse(0 {vddd} 20n 0.1n 0.1n 12.4n 50n)
xclk cmp_clk clk_source vddd 0 sg13g2_buf_2
cwclk cmp_clk 0 5f

* comparator, decision into the controller's kit buffer
xcmp tap vref cmp_clk dec vdd 0 comparator
cdec dec 0 5f
xdec dec_logic dec vddd 0 sg13g2_buf_1
cdeclogic dec_logic 0 6f

.tran 10p 280n 0 20p

.control
save all
run
shell sh $ROOT/tools/ngspice_cpu.sh
listing e > listing.txt
write comparator.raw
.endc
.end
