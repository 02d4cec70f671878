"""Steady-state bench: trim the die, then run the whole circuit from preset nodes"""

import os
import resource
import sys
from collections import namedtuple

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from tools import backflow, model_params, pumpbench, trim_search, waveform  # noqa: E402
from tools.measure import _figure  # noqa: E402

T_ENABLE = 0.1e-6
T_PUMP = 0.6e-6
T_STOP = 4.0e-6
MIN_WINDOW = 2e-6
MODEL_STOP = T_STOP + 1e-6
LEAD_DROOP = 0.1

DECK = """Boost pump steady state, trim code {code}
.include {header}
.include {netlist}
.include {root}/circuit/boostpump.sp
.include {root}/circuit/pump_core_loads.sp
.include {root}/circuit/controller_io.sp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/controller.vvp"] delay=150p

* Loosen the charge tolerance and tighten the others, which saves a quarter of the
* CPU time. The step is capped at 0.1 ns, because a comparator latch that
* regenerates inside a longer step stops the run with a collapsed time step.
.option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5

* supplies through the package and wiring resistance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2
vdsup vddd_source 0 {vddd}
rdsup vddd_source vddd 2

* clock and pins
vclk clk_source 0 pulse(0 {vddd} 0 0.2n 0.2n 6.05n 12.5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vddd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable_end} {vddd})
ren en_source en 1k
vrange range_source 0 {range_level}
rrange range_source range 1k
{trim_sources}
vref vref_source 0 {vref}
rref vref_source vref 5k
cref vref 0 2p

* the IP and its load
xbp vdd vddd 0 clk rst_n en range trim3 trim2 trim1 trim0 vref vout boostpump
cload vout 0 50p
bload vout 0 i={{10u}}*tanh(v(vout)/0.05)

* preset state, solved into an operating point; VOUT starts above target by the
* droop of the auxiliary lead, and the comparator's output latch holds a high
* decision (left free, its NAND latch solves to its metastable point)
.ic v(vout)={vout_preset} v(xbp.vwell)={vwell_preset} v(xbp.xcmp.qb)=0
+ v(xbp.n1a)={vdd} v(xbp.n1b)={vdd} v(xbp.an1a)={vdd} v(xbp.an1b)={vdd}
+ v(xbp.n2a)={n2_preset} v(xbp.n2b)={n2_preset}
+ v(xbp.an2a)={n2_preset} v(xbp.an2b)={n2_preset}

.tran 0.1n {t_stop} 0 0.1n

.control
* restore ngspice's own trtol of 7, which the co-simulation bridges cut to 1 for the
* whole circuit; at the 0.1 ns step cap this costs about 30 % less CPU
set xtrtol=7
save nointernals
run
rusage totalcputime
listing e > listing.txt
write steady.raw
.endc
.end
"""


def trim_lines(code, vddd):
    pattern = trim_search.pattern_of(code)
    lines = []
    for bit in range(4):
        level = vddd if pattern >> bit & 1 else 0
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def deck_text(header, netlist, range_sel, code, vdd, vddd, vref):
    target = pumpbench.RANGES[range_sel]
    return DECK.format(
        code=code, header=header, netlist=netlist,
        root=ROOT, vdd=vdd, vddd=vddd, vref=vref,
        t_enable=T_ENABLE, t_enable_end=T_ENABLE + 0.1e-9, range_level=vddd * range_sel,
        trim_sources=trim_lines(code, vddd), vout_preset=target + LEAD_DROOP,
        vwell_preset=3 * vdd * 0.9, n2_preset=2 * vdd, t_stop=T_STOP)


def simulate(folder, text):
    return pumpbench.run_deck(folder, "steady", text)


def steady_figures(t, vout, decision, vdd, target, what):
    """Regulation figures over the steady limit cycles, which must span MIN_WINDOW."""
    figures = pumpbench.steady_regulation(t, vout, decision, vdd, target, T_ENABLE)
    window = figures["end"] - figures["start"]
    if window < MIN_WINDOW * (1 - 1e-6):
        raise pumpbench.BenchError(
            f"the steady window of {what} spans {window * 1e6:.2f} us of whole limit cycles "
            f"({figures['start'] * 1e6:.3f} to {figures['end'] * 1e6:.3f} us), not {MIN_WINDOW * 1e6:g} us")
    return figures


def regulation_figures(raw, vdd, target):
    """Mean, error, ripple, power and the threshold in the circuit, from one steady run."""
    t = raw.time
    end = t[-1]
    if end < T_STOP * (1 - 1e-6):
        raise pumpbench.BenchError(f"the run stopped at {end:.4g} s, before {T_STOP:g} s")
    vout, decision = raw.vector("vout"), raw.vector(pumpbench.DECISION)
    figures = steady_figures(t, vout, decision, vdd, target, "the transistors")
    lines = [_figure("error_pct", figures["error_pct"]), _figure("ripple_mv", figures["ripple_mv"]),
             _figure("mean_v", figures["mean_v"]), _figure("limit_cycles", figures["cycles"]),
             _figure("window_us", (figures["end"] - figures["start"]) * 1e6),
             f"# steady window {figures['start'] * 1e6:.3f} to {figures['end'] * 1e6:.3f} us, "
             f"largest ripple in the cycle from {figures['worst_start'] * 1e6:.3f} us"]

    # power and threshold over the whole cycles after the main pump starts
    pumping = pumpbench.cycle_window(t, decision, vdd, T_PUMP, end)
    power = waveform.delivered_power(t, raw.vector("vdd"), raw.current("vsup"), pumping.start, pumping.end)
    if power <= 0:
        raise pumpbench.BenchError(f"the VDD source delivers {power:.3g} W")
    low, high, threshold = pumpbench.decision_threshold(
        t, vout, raw.vector("xbp.cmp_clk"), decision, vdd, pumping.start, pumping.end)
    figures["threshold_v"] = threshold
    lines += [_figure("power_uw", power * 1e6), _figure("threshold_v", threshold),
              _figure("threshold_band_mv", (low - high) * 1e3),
              f"# power and threshold over {pumping.count} limit cycles, "
              f"{pumping.start * 1e6:.3f} to {pumping.end * 1e6:.3f} us"]
    return figures, pumping, lines


Run = namedtuple("Run", "header netlist folder range_sel target vdd vddd vref")


def run_settings():
    """The run's files, range and supplies, as the sign-off tool passes them."""
    range_sel = pumpbench.range_select(os.environ["SIGNOFF_RANGE_SEL"])
    return Run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pumpbench.run_folder(),
               range_sel, pumpbench.range_volts(range_sel), float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VREF"]))


def trim_die(run):
    """Choose the die's code at 1.2 V and 27 C on divider and comparator."""
    folder = os.path.join(run.folder, "trim")
    os.makedirs(folder, exist_ok=True)
    return trim_search.run_trim(run.header, run.netlist, run.range_sel, folder, vref=run.vref)


def model_lines(run, trim, figures):
    """Model at the same corner, range and code, from the same preset, against the transistors."""
    folder = os.path.join(run.folder, "model")
    packets = model_params.measure_packets(
        run.header, run.netlist, ROOT, os.path.join(folder, "blocks"),
        model_params.steady_levels(run.target), run.vdd, run.vddd)
    params = model_params.parameters(packets, trim, run.vref)
    # Run the model a microsecond longer, because its output droops more slowly through the
    # lead and its first limit cycle ends later than the transistors'.
    t, vout, decision, supply = model_params.run_model(
        ROOT, folder, params, run.vdd, run.vref, run.range_sel, trim.code, run.target + LEAD_DROOP,
        T_ENABLE, MODEL_STOP)
    model = steady_figures(t, vout, decision, 1.0, run.target, "the model")
    difference = model["mean_v"] - figures["mean_v"]
    pumping = pumpbench.cycle_window(t, decision, 1.0, T_PUMP, t[-1])
    charge = np.interp([pumping.start, pumping.end], t, supply)
    power = (charge[1] - charge[0]) / (pumping.end - pumping.start) * run.vdd
    lines = [_figure("model_diff_mv", abs(difference) * 1e3), _figure("model_mean_v", model["mean_v"]),
             _figure("model_ripple_mv", model["ripple_mv"]), _figure("model_power_uw", power * 1e6),
             f"# model mean less the transistors' mean: {difference * 1e3:+.2f} mV, model window "
             f"{model['start'] * 1e6:.3f} to {model['end'] * 1e6:.3f} us over {model['cycles']} limit cycles",
             _figure("model_threshold_v", model_params.model_threshold(params, trim.code, run.vref)),
             "# model power: pump and phase drivers on VDD, without the comparator and the controller's buffers"]
    return lines + model_params.parameter_lines(params, packets, run.range_sel)


def main():
    run = run_settings()
    vdd = run.vdd

    # choose the die's code
    trim = trim_die(run)
    lines = [_figure("code", trim.code)]

    # run the whole circuit with the code held
    reruns = simulate(run.folder, deck_text(run.header, run.netlist, run.range_sel, trim.code, vdd, run.vddd, run.vref))
    raw, devices = pumpbench.open_run(run.folder, "steady")
    figures, pumping, regulation_lines = regulation_figures(raw, vdd, run.target)
    lines += regulation_lines + [_figure("trim_threshold_v", trim.code_threshold_v)]
    lines += [_figure("reruns", reruns), _figure("trim_reruns", trim.reruns)]
    t = raw.time
    end = t[-1]

    # reverse charge through each output switch while its own plate moves
    worst, shares = backflow.worst_share(t, {
        "xbp.xcore.xa.xmo": (raw.current("v.xbp.vma"), raw.vector("xbp.pl2a")),
        "xbp.xcore.xb.xmo": (raw.current("v.xbp.vmb"), raw.vector("xbp.pl2b")),
    }, vdd, pumping.start, pumping.end)
    lines.append(_figure("edge_reverse_pct", shares[worst][0]))
    for name, (share, reverse, packet) in shares.items():
        lines.append(f"# {name}: {reverse * 1e15:.2f} fC back per cycle on its plate edges, "
                     f"{share:.3f} % of a {packet * 1e12:.3f} pC packet")

    # stress from the main pump's start to the end
    lines += pumpbench.stress_lines(raw, devices, T_PUMP, end)

    # model against the transistors
    lines += model_lines(run, trim, figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(_figure("cpu_s", usage.ru_utime + usage.ru_stime))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
