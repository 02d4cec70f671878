Controller co-simulation block check

* models and blocks
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/circuit/controller_io.sp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=150p

.param vddd=1.2
.temp 27

* supplies and control
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p 6.2n 12.5n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vddd})
ven en 0 pwl(0 0 40n 0 40.05n {vddd} 2.9u {vddd} 2.90005u 0)
vrange range 0 {vddd}

* comparator decision, high for ten cycles from 1.6 us and two from 2.5 us
vdec dec_source 0 pwl(0 0 1.6u 0 1.6001u {vddd} 2.1u {vddd} 2.1001u 0 2.5u 0 2.5001u {vddd} 2.6u {vddd} 2.6001u 0)
rdec dec_source dec 10k

* controller
xcontroller vddd 0 clk rst_n en range dec ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk controller_io
+ vddd={vddd}

* phase driver inputs
cl_ph_a    ph_a    0 20f
cl_ph_b    ph_b    0 20f
cl_pr_a    pr_a    0 20f
cl_pr_b    pr_b    0 20f
cl_aph_a   aph_a   0 20f
cl_aph_b   aph_b   0 20f
cl_apr_a   apr_a   0 20f
cl_apr_b   apr_b   0 20f
cl_cmp_clk cmp_clk 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1

* The 1 ns step is also the largest step, and the clock and bridge events add breakpoints of their own.
tran 1n 3u

* Preset every measured figure, so a failed meas leaves an impossible value instead of an old one.
let aux_start = -1
let main_start = -1
let ph_a_10 = -1
let ph_a_90 = -1
let quiet_max = -1
let quiet_max_b = -1
let quiet_max_cmp = -1

* start-up
meas tran aux_start when v(aph_a)=0.6 rise=1
meas tran main_start when v(ph_a)=0.6 rise=1
let aux_start_ns = aux_start / 1n
let lead_ns = (main_start - aux_start) / 1n

* count rising edges in a window
let points = length(time)
let late = time[1, points - 1]
let ph_a_high = v(ph_a) gt 0.6
let ph_a_up = (ph_a_high[1, points - 1] gt ph_a_high[0, points - 2])
let cmp_high = v(cmp_clk) gt 0.6
let cmp_up = (cmp_high[1, points - 1] gt cmp_high[0, points - 2])
let run_window = (late ge 1.2u) and (late lt 1.6u)
let skip_window = (late ge 1.62u) and (late lt 2.12u)
let ph_a_run_edges = mean(ph_a_up and run_window) * length(late)
let ph_a_skip_edges = mean(ph_a_up and skip_window) * length(late)
let cmp_skip_edges = mean(cmp_up and skip_window) * length(late)

* edge quality and delay at the first run cycle
meas tran ph_a_10 when v(ph_a)=0.12 rise=1
meas tran ph_a_90 when v(ph_a)=0.96 rise=1
let ph_a_rise_ps = (ph_a_90 - ph_a_10) / 1p
let clock_to_ph_a_ps = (main_start - 525n) / 1p

* disabled state
meas tran quiet_max max v(ph_a) from=2.96u to=3u
meas tran quiet_max_b max v(ph_b) from=2.96u to=3u
meas tran quiet_max_cmp max v(cmp_clk) from=2.96u to=3u
let quiet = vecmax(abs(quiet_max) + abs(quiet_max_b) + abs(quiet_max_cmp))

* compare with the expected figures
let failed = 0
if abs(aux_start_ns - 75.4) > 0.5
  let failed = failed + 1
end
if abs(lead_ns - 450) > 0.5
  let failed = failed + 1
end
if abs(ph_a_run_edges - 8) > 0.1
  let failed = failed + 1
end
if abs(ph_a_skip_edges) > 0.1
  let failed = failed + 1
end
if abs(cmp_skip_edges - 10) > 0.1
  let failed = failed + 1
end
if ph_a_rise_ps < 20 | ph_a_rise_ps > 300
  let failed = failed + 1
end
if quiet_max < 0 | quiet > 0.06
  let failed = failed + 1
end

echo "figure                 value   expected"
echo "aux_start_ns           $&aux_start_ns   75.4"
echo "lead_ns                $&lead_ns   450"
echo "ph_a_run_edges         $&ph_a_run_edges   8"
echo "ph_a_skip_edges        $&ph_a_skip_edges   0"
echo "cmp_clk_skip_edges     $&cmp_skip_edges   10"
echo "ph_a_rise_ps           $&ph_a_rise_ps   20 to 300"
echo "clock_to_ph_a_ps       $&clock_to_ph_a_ps"
echo "disabled_max_v         $&quiet   below 0.06"
rusage time trantime traniter tranpoints
echo "check_failures = $&failed"
if failed > 0
  quit 1
end
quit
.endc

.end
