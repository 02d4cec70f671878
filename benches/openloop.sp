Boost pump open-loop output at 10 uA

* top level and controller
.include $ROOT/circuit/boostpump.sp
.include $ROOT/circuit/pump_core_loads.sp
.include $ROOT/circuit/controller_io.sp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=150p

* Loosen the charge tolerance and tighten the others, which saves a quarter of the
* CPU time. The step is capped at 0.1 ns, because a comparator latch that
* regenerates inside a longer step stops the run with a collapsed time step.
.option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5

* benches/openloop.py sets vout_preset and vwell_preset for the corner
.param t_en=0.1u
.param t_stop=1.2u

* supplies through the package and wiring resistance; the logic follows VDD here
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2
vdsup vddd_source 0 {vdd}
rdsup vddd_source vddd 2

* clock and pins; VREF at VDD keeps every decision low
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 6.05n 12.5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd})
ren en_source en 1k
vrange range_source 0 {vdd}
rrange range_source range 1k
vtrim trim_source 0 0
rt3 trim_source trim3 1k
rt2 trim_source trim2 1k
rt1 trim_source trim1 1k
rt0 trim_source trim0 1k
vref vref_source 0 {vdd}
rref vref_source vref 5k
cref vref 0 2p

* the IP and its load
xbp vdd vddd 0 clk rst_n en range trim3 trim2 trim1 trim0 vref vout boostpump
cload vout 0 50p
bload vout 0 i={10u}*tanh(v(vout)/0.05)

* preset pump state, solved into an operating point
.ic v(vout)={vout_preset} v(xbp.vwell)={vwell_preset} v(xbp.n1a)={vdd} v(xbp.n1b)={vdd}
+ v(xbp.n2a)={2*vdd} v(xbp.n2b)={2*vdd} v(xbp.an1a)={vdd} v(xbp.an1b)={vdd}
+ v(xbp.an2a)={2*vdd} v(xbp.an2b)={2*vdd}

.tran 0.1n {t_stop} 0 0.1n

.control
* restore ngspice's own trtol of 7, which the co-simulation bridges cut to 1 for the
* whole circuit; at the 0.1 ns step cap this costs about 30 % less CPU
set xtrtol=7
save nointernals
run
shell sh $ROOT/tools/ngspice_cpu.sh
meas tran vout_v avg v(vout) from=0.95u to=1.2u
meas tran vout_ripple_v pp v(vout) from=0.95u to=1.2u
meas tran vout_early_v avg v(vout) from=0.7u to=0.95u
meas tran vwell_v avg v(xbp.vwell) from=0.95u to=1.2u
.endc
.end
