Pump core open-loop output at 10 uA

* core and its phase drivers
.include $ROOT/circuit/phase_driver.sp
.include $ROOT/circuit/pump_core_loads.sp

.option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5

* benches/openloop.py sets vout_preset and vwell_preset for the corner
.param t_stop=0.7u

* supply through the package and wiring resistance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2

* controller outputs at full rate, as its output buffers drive them
* Each plate group is high for half of the 50 ns cycle, and each precharge
* pulse sits in the middle of its plate's low half.
vpha pha 0 pulse(0 {vdd} 0 0.1n 0.1n 24.9n 50n)
vphb phb 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
vpra pra 0 pulse(0 {vdd} 31.25n 0.1n 0.1n 12.4n 50n)
vprb prb 0 pulse(0 {vdd} 6.25n 0.1n 0.1n 12.4n 50n)
ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* drivers, core and the level above's junction and wiring loads
xdm pha phb pl1a pl1b pl2a pl2b vdd 0 phase_driver k=1
xda pha phb apl1a apl1b apl2a apl2b vdd 0 phase_driver k=0.25
xcore vdd 0 vout vout vout vwell en pl1a pl1b pl2a pl2b pra prb apl1a apl1b apl2a apl2b pra prb
+ n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core
xloads 0 vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core_loads

* load
cload vout 0 50p
bload vout 0 i={10u}*tanh(v(vout)/0.05)

.ic v(vout)={vout_preset} v(vwell)={vwell_preset} v(n1a)={vdd} v(n1b)={vdd} v(n2a)={2*vdd} v(n2b)={2*vdd}
+ v(an1a)={vdd} v(an1b)={vdd} v(an2a)={2*vdd} v(an2b)={2*vdd}

.tran 0.1n {t_stop} 0 0.3n

.control
save v(vout) v(vwell)
run
shell sh $ROOT/tools/ngspice_cpu.sh
meas tran vout_v avg v(vout) from=0.45u to=0.7u
meas tran vout_ripple_v pp v(vout) from=0.45u to=0.7u
meas tran vout_early_v avg v(vout) from=0.2u to=0.45u
meas tran vwell_v avg v(vwell) from=0.45u to=0.7u
.endc
.end
