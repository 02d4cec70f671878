Pump core open-loop output at 10 uA

* core and its phase drivers, with the top level's wiring estimates
.include $ROOT/circuit/phase_driver.sp
.include $ROOT/circuit/pump_core_loads.sp
.include $ROOT/circuit/boostpump.sp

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
xdm pha phb pra prb pl1a pl1b pl2a pl2b prga prgb vdd 0 phase_driver k=1
xda pha phb pra prb apl1a apl1b apl2a apl2b aprga aprgb vdd 0 phase_driver k=0.25 early=0.6 late=2.0 last=0.55
xcore vdd 0 vout vout vout vwell en pl1a pl1b pl2a pl2b prga prgb apl1a apl1b apl2a apl2b aprga aprgb
+ n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core
xloads 0 vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core_loads
xwire pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b prga prgb aprga aprgb 0 plate_wiring

* load
cload vout 0 50p
bload vout 0 i={10u}*tanh(v(vout)/0.05)

.ic v(vout)={vout_preset} v(vwell)={vwell_preset} v(n1a)={vdd} v(n1b)={vdd} v(n2a)={2*vdd} v(n2b)={2*vdd}
+ v(an1a)={vdd} v(an1b)={vdd} v(an2a)={2*vdd} v(an2b)={2*vdd}

.tran 0.1n {t_stop} 0 0.3n

.control
save v(vout) v(vwell) v(vdd_source) v(pl1a) v(pl1b) v(pl2a) v(pl2b) v(apl1a) v(apl1b) v(apl2a) v(apl2b)
run
shell sh $ROOT/tools/ngspice_cpu.sh
meas tran vout_v avg v(vout) from=0.45u to=0.7u
meas tran vout_ripple_v pp v(vout) from=0.45u to=0.7u
meas tran vout_early_v avg v(vout) from=0.2u to=0.45u
meas tran vwell_v avg v(vwell) from=0.45u to=0.7u

* plate edges and gaps after the phase edges at 0.6 us (pha rises) and 0.625 us
* Each phase edge moves four plates in turn: the C1 plate of the falling group,
* the C2 plate of the rising group, the C2 plate of the falling group and the C1
* plate of the rising group. A gap is the time from the end of one edge (90 % of
* its swing) to the start of the next one (10 %), negative where they overlap.
let lo = 0.1*mean(v(vdd_source))
let hi = 0.9*mean(v(vdd_source))
foreach plate pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b
  meas tran rise_$plate trig v($plate) val=$&lo rise=1 td=0.595u targ v($plate) val=$&hi rise=1 td=0.595u
  meas tran fall_$plate trig v($plate) val=$&hi fall=1 td=0.595u targ v($plate) val=$&lo fall=1 td=0.595u
end
compose main_edges values $&rise_pl1a $&fall_pl1a $&rise_pl1b $&fall_pl1b $&rise_pl2a $&fall_pl2a $&rise_pl2b $&fall_pl2b
compose aux_edges values $&rise_apl1a $&fall_apl1a $&rise_apl1b $&fall_apl1b $&rise_apl2a $&fall_apl2a $&rise_apl2b $&fall_apl2b

* sequence at the rising pha edge, then at the falling one
meas tran up_c1_end when v(pl1b)=$&lo fall=1 td=0.595u
meas tran up_c2_start when v(pl2b)=$&lo rise=1 td=0.595u
meas tran up_c2_end when v(pl2b)=$&hi rise=1 td=0.595u
meas tran up_c2x_start when v(pl2a)=$&hi fall=1 td=0.595u
meas tran up_c2x_end when v(pl2a)=$&lo fall=1 td=0.595u
meas tran up_c1x_start when v(pl1a)=$&lo rise=1 td=0.595u
meas tran down_c1_end when v(pl1a)=$&lo fall=1 td=0.62u
meas tran down_c2_start when v(pl2a)=$&lo rise=1 td=0.62u
meas tran down_c2_end when v(pl2a)=$&hi rise=1 td=0.62u
meas tran down_c2x_start when v(pl2b)=$&hi fall=1 td=0.62u
meas tran down_c2x_end when v(pl2b)=$&lo fall=1 td=0.62u
meas tran down_c1x_start when v(pl1b)=$&lo rise=1 td=0.62u
meas tran aux_up_c1_end when v(apl1b)=$&lo fall=1 td=0.595u
meas tran aux_up_c2_start when v(apl2b)=$&lo rise=1 td=0.595u
meas tran aux_up_c2_end when v(apl2b)=$&hi rise=1 td=0.595u
meas tran aux_up_c2x_start when v(apl2a)=$&hi fall=1 td=0.595u
meas tran aux_up_c2x_end when v(apl2a)=$&lo fall=1 td=0.595u
meas tran aux_up_c1x_start when v(apl1a)=$&lo rise=1 td=0.595u
meas tran aux_down_c1_end when v(apl1a)=$&lo fall=1 td=0.62u
meas tran aux_down_c2_start when v(apl2a)=$&lo rise=1 td=0.62u
meas tran aux_down_c2_end when v(apl2a)=$&hi rise=1 td=0.62u
meas tran aux_down_c2x_start when v(apl2b)=$&hi fall=1 td=0.62u
meas tran aux_down_c2x_end when v(apl2b)=$&lo fall=1 td=0.62u
meas tran aux_down_c1x_start when v(apl1b)=$&lo rise=1 td=0.62u

* Compose would read a negative gap as a subtraction, so fill the vectors by index.
let main_gaps = vector(6)
let main_gaps[0] = up_c2_start - up_c1_end
let main_gaps[1] = up_c2x_start - up_c2_end
let main_gaps[2] = up_c1x_start - up_c2x_end
let main_gaps[3] = down_c2_start - down_c1_end
let main_gaps[4] = down_c2x_start - down_c2_end
let main_gaps[5] = down_c1x_start - down_c2x_end
let aux_gaps = vector(6)
let aux_gaps[0] = aux_up_c2_start - aux_up_c1_end
let aux_gaps[1] = aux_up_c2x_start - aux_up_c2_end
let aux_gaps[2] = aux_up_c1x_start - aux_up_c2x_end
let aux_gaps[3] = aux_down_c2_start - aux_down_c1_end
let aux_gaps[4] = aux_down_c2x_start - aux_down_c2_end
let aux_gaps[5] = aux_down_c1x_start - aux_down_c2x_end

* The auxiliary plates carry the main switch wells, so each must rise before
* and fall after its main partner.
let aux_leads = vector(12)
let aux_leads[0] = up_c2_start - aux_up_c2_start
let aux_leads[1] = up_c2_end - aux_up_c2_end
let aux_leads[2] = up_c1x_start - aux_up_c1x_start
let aux_leads[3] = aux_up_c2x_start - up_c2x_start
let aux_leads[4] = aux_up_c2x_end - up_c2x_end
let aux_leads[5] = aux_up_c1_end - up_c1_end
let aux_leads[6] = down_c2_start - aux_down_c2_start
let aux_leads[7] = down_c2_end - aux_down_c2_end
let aux_leads[8] = down_c1x_start - aux_down_c1x_start
let aux_leads[9] = aux_down_c2x_start - down_c2x_start
let aux_leads[10] = aux_down_c2x_end - down_c2x_end
let aux_leads[11] = aux_down_c1_end - down_c1_end

let plate_edge_ns = vecmax(main_edges)*1e9
let aux_plate_edge_ns = vecmax(aux_edges)*1e9
let plate_gap_ns = vecmin(main_gaps)*1e9
let aux_plate_gap_ns = vecmin(aux_gaps)*1e9
let aux_lead_ns = vecmin(aux_leads)*1e9
print plate_edge_ns aux_plate_edge_ns plate_gap_ns aux_plate_gap_ns aux_lead_ns
.endc
.end
