Boost pump start-up from 0 V, disable and restart
* Run by benches/startup.py, which adds the corner's header and the sign-off netlist

* top level and controller
.include $ROOT/circuit/boostpump.sp
.include $ROOT/circuit/pump_core_loads.sp
.include $ROOT/circuit/controller_io.sp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=150p

* Loosen the charge tolerance and tighten the others, which saves a quarter of the
* CPU time. The step is capped at 0.1 ns, because a comparator latch that
* regenerates inside a longer step stops the run with a collapsed time step.
.option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5

* schedule: start, settle for 3.5 us and hold 0.5 us; in the 2.6 V range, disable
* for 200 ns and then for 1 us with VOUT charged, each followed by 1 us of
* regulation; then off until VOUT is below 0.5 V, and restart only through the
* re-enable
.param t_en1=0.35u
.param off_short=0.2u off_long=1u t_after=1u
.param t_short={t_en1 + 4.0u}
.param t_long={t_short + off_short + t_after}
.param t_off={t_short + range_sel*(off_short + off_long + 2*t_after)}
.param t_en2={t_off + 0.5u}
.param t_stop={t_en2 + 0.6u}

* supplies through the package and wiring resistance
vsup vdd_source 0 pwl(0 0 0.2u {vdd})
rsup vdd_source vdd 2
vdsup vddd_source 0 pwl(0 0 0.2u {vddd})
rdsup vddd_source vddd 2

* clock and pins, with source resistance and real edges
* The short disables come from a source in series with the main enable, and
* are zero in the 2.0 V range.
vclk clk_source 0 pulse(0 {vddd} 0.25u 0.2n 0.2n 6.05n 12.5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 0.3u 0 0.3001u {vddd})
rrst rst_source rst_n 1k
ven en_main 0 pwl(0 0 {t_en1} 0 {t_en1+0.1n} {vddd} {t_off} {vddd} {t_off+0.1n} 0 {t_en2} 0 {t_en2+0.1n} {vddd})
vpulse en_source en_main pwl(0 0 {t_short} 0 {t_short+0.1n} {-vddd*range_sel} {t_short+off_short} {-vddd*range_sel}
+ {t_short+off_short+0.1n} 0 {t_long} 0 {t_long+0.1n} {-vddd*range_sel} {t_long+off_long} {-vddd*range_sel}
+ {t_long+off_long+0.1n} 0)
ren en_source en 1k
vrange range_source 0 {vddd*range_sel}
rrange range_source range 1k
vtrim trim_source 0 0
rt3 trim_source trim3 1k
rt2 trim_source trim2 1k
rt1 trim_source trim1 1k
rt0 trim_source trim0 1k
vref vref_source 0 {vref}
rref vref_source vref 5k
cref vref 0 2p

* the IP and its load; the load current fades below 0.2 V like a real sink
xbp vdd vddd 0 clk rst_n en range trim3 trim2 trim1 trim0 vref vout boostpump
cload vout 0 50p
bload vout 0 i={10u}*tanh(v(vout)/0.05)

* bench discharge while disabled, so the off time stays short
sdis vout 0 0 en_main discharge
.model discharge sw vt={-0.5*vddd} vh=0.05 ron=5k roff=1e12

.tran 0.1n {t_stop} 0 0.1n uic

.control
* restore ngspice's own trtol of 7, which the co-simulation bridges cut to 1 for the
* whole circuit; at the 0.1 ns step cap this costs about 30 % less CPU
set xtrtol=7
save nointernals
run
listing e > listing.txt
write startup.raw
.endc
.end
