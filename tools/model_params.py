"""Model parameters from block simulations, and model runs in Icarus"""

import os
import subprocess
from collections import namedtuple

import numpy as np

from tools import pumpbench, waveform
from tools.rawfile import read_raw

TRANSFER_RATE = 40e6

# Each level holds four cycles, one of them skipped. The first level ends at 475 ns so that,
# with the pattern controller's start, every level's skip falls among its measured transfers.
LEVEL_TIME = 200e-9
FIRST_LEVEL_END = 475e-9
SETTLE_TRANSFERS = 2
RECORD_TAIL = 30e-9
MIN_TRANSFERS = 3
STAGES = 2
PATTERN_PERIOD = 4
PATTERN_SKIPS = "4'b0100"
PATTERN_LEAD = 2
MODEL_LEVELS = (0.4, 1.2, 1.8, 2.2, 2.6, 2.8)
TOP_LEVELS = (2.6, 2.8)
OPEN_LOOP_GUARD = 0.02
SETTLE_BAND = 0.03

Packets = namedtuple("Packets", "levels charges rest_charges loss_charge standing_current")
Parameters = namedtuple("Parameters", "open_loop_v levels resistances loss_charge standing_current ratio trim_step offset")


class ModelError(ValueError):
    pass


def steady_levels(target):
    """Levels for a steady run: below and at the target, and the two top levels."""
    return tuple(sorted({round(target - 0.4, 3), round(target, 3), *TOP_LEVELS}))


def level_schedule(levels):
    """Start and end time of each held output level."""
    starts = [0.0] + [FIRST_LEVEL_END + i * LEVEL_TIME for i in range(len(levels) - 1)]
    ends = starts[1:] + [starts[-1] + (LEVEL_TIME if len(levels) > 1 else FIRST_LEVEL_END)]
    return list(zip(starts, ends))


def record_end(levels):
    """End of the block run, past the last level so that its last transfer closes."""
    return level_schedule(levels)[-1][1] + RECORD_TAIL


def level_source(levels, edge=1e-9):
    """PWL text of the held output: each level from its start, a 1 ns step between."""
    points = []
    for (start, end), level in zip(level_schedule(levels), levels):
        points += [(start + (edge if start > 0 else 0.0), level), (end, level)]
    return "pwl(" + " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points) + ")"


BLOCK_DECK = """Pump core, phase drivers and controller at held output levels
.include {header}
.include {netlist}
.include {root}/circuit/boostpump.sp
.include {root}/circuit/pump_core_loads.sp
.include {root}/circuit/controller_io.sp
.model controller_vvp d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=150p
.option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5

* supplies through the package and wiring resistance
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 2
vdsup vddd_source 0 {vddd}
rdsup vddd_source vddd 2

* clock and pins; range 1 runs every transfer that the pattern allows
vclk clk_source 0 pulse(0 {vddd} 0 0.2n 0.2n 6.05n 12.5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vddd})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 60n 0 60.1n {vddd})
ren en_source en 1k
vrange range_source 0 {vddd}
rrange range_source range 1k

* controller, phase drivers and pump core wired as in the top level, without the loop
* The pattern controller ignores its decision input, and 5 fF stands for the comparator's clock pin.
xctl vddd 0 clk rst_n en range 0 ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk controller_io vddd={vddd}
xdm ph_a ph_b pr_a pr_b pl1a pl1b pl2a pl2b prga prgb vdd 0 phase_driver k=1
xda aph_a aph_b apr_a apr_b apl1a apl1b apl2a apl2b aprga aprgb vdd 0 phase_driver k=0.25 early=0.6 late=2.0 last=0.55
xcore vdd 0 vouta voutb vout vwell en pl1a pl1b pl2a pl2b prga prgb apl1a apl1b apl2a apl2b aprga aprgb
+ n1a n1b n2a n2b an1a an1b an2a an2b aw1a aw1b aw2a aw2b awoa awob ga gb pump_core
vma vouta vout 0
vmb voutb vout 0
xloads 0 vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b
+ aw1a aw1b aw2a aw2b awoa awob ga gb pump_core_loads
xwire pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b prga prgb aprga aprgb 0 plate_wiring
ccmp cmp_clk 0 5f

* output held at each level in turn
vlevel vout 0 {levels}

* pump nodes preset near their running values
.ic v(vwell)={vwell} v(n1a)={vdd} v(n1b)={vdd} v(n2a)={n2} v(n2b)={n2}
+ v(an1a)={vdd} v(an1b)={vdd} v(an2a)={n2} v(an2b)={n2}

.tran 0.1n {t_stop} 0 0.1n

.control
* restore ngspice's own trtol of 7, which the co-simulation bridges cut to 1 for the
* whole circuit; at the 0.1 ns step cap this costs about 30 % less CPU
set xtrtol=7
save v(vout) i(vma) i(vmb) i(vsup) v(pl2a) v(pl2b)
run
write blocks.raw
.endc
.end
"""


def block_deck(header, netlist, root, vvp, levels, vdd, vddd):
    schedule = level_schedule(levels)
    return BLOCK_DECK.format(header=header, netlist=netlist, root=root, vvp=vvp, vdd=vdd,
                             vddd=vddd, levels=level_source(levels),
                             vwell=3 * vdd * 0.9, n2=2 * vdd, t_stop=f"{record_end(levels):.4e}")


def build_pattern(root, folder):
    """Compile the controller with its fixed decision pattern for the block deck."""
    vvp = os.path.join(folder, "pump_pattern.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", "pump_pattern_cosim",
               f"-Ppump_pattern_cosim.PERIOD={PATTERN_PERIOD}",
               f"-Ppump_pattern_cosim.SKIPS={PATTERN_SKIPS}",
               f"-Ppump_pattern_cosim.LEAD={PATTERN_LEAD}", "-o", vvp,
               os.path.join(root, "rtl", "controller.sv"),
               os.path.join(root, "benches", "pump_pattern_cosim.sv")]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        raise ModelError(f"iverilog failed on the pattern controller: {status.stderr.strip()}")
    return vvp


def transfer_packets(t, plate_a, plate_b, output_current, supply_current, vdd, levels):
    """Charge of each transfer at each held level, from the output and supply currents.

    A transfer starts where a C2 plate rises through half the supply and ends where the
    next one rises, so charge that still flows during a skipped cycle counts with the
    transfer before it. Transfers that straddle a level step, and the first ones of
    each level, are left out. Returns the mean packet of each level, the mean packet
    after a skipped cycle (NaN where there was none), and the supply charge beyond the
    packets' own, split into a charge per transfer and a standing current.
    """
    t = np.asarray(t, dtype=float)
    edges = np.sort(np.concatenate([waveform.crossings(t, plate_a, vdd / 2, "rise"),
                                    waveform.crossings(t, plate_b, vdd / 2, "rise")]))
    if edges.size < 2:
        raise ModelError(f"{edges.size} plate edge(s) in the record, no transfers")
    charge_out = _cumulative(t, output_current)
    charge_in = _cumulative(t, -np.asarray(supply_current, dtype=float))

    charges, rest_charges, losses, durations = [], [], [], []
    for (start, end), level in zip(level_schedule(levels), levels):
        inside = [k for k in range(edges.size - 1) if start <= edges[k] and edges[k + 1] <= end]
        used = inside[SETTLE_TRANSFERS:]
        if len(used) < MIN_TRANSFERS:
            raise ModelError(f"{len(used)} transfers at {level:g} V, need {MIN_TRANSFERS}")
        packet = [np.interp(edges[k + 1], t, charge_out) - np.interp(edges[k], t, charge_out) for k in used]
        supply = [np.interp(edges[k + 1], t, charge_in) - np.interp(edges[k], t, charge_in) for k in used]
        gaps = [edges[k] - edges[k - 1] if k > 0 else 0.0 for k in used]
        rest = [q for q, gap in zip(packet, gaps) if gap > 1.5 / TRANSFER_RATE]
        charges.append(float(np.mean(packet)))
        rest_charges.append(float(np.mean(rest)) if rest else float("nan"))
        losses += [s - (STAGES + 1) * q for s, q in zip(supply, packet)]
        durations += [edges[k + 1] - edges[k] for k in used]

    # Split the extra supply charge into a charge per transfer and a standing current,
    # from windows of one and of three half cycles
    if max(durations) - min(durations) < 1 / TRANSFER_RATE:
        raise ModelError("no window longer than a half cycle, so the standing current is unknown")
    current, charge = np.polyfit(durations, losses, 1)
    return Packets(tuple(levels), tuple(charges), tuple(rest_charges), float(charge), float(current))


def _cumulative(t, current):
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape or not np.all(np.isfinite(current)):
        raise ModelError("current record does not match the time axis")
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])


def open_loop_and_resistance(levels, charges, rate=TRANSFER_RATE):
    """Open-loop output and output resistance at each level, from the packets.

    The open-loop output is where the packets reach zero: between two levels where
    they change sign, else on the line through the two top levels. R_out at each
    level is (V_open - V) / (f q), so the model's packet equals the measured one at
    every level. Levels within OPEN_LOOP_GUARD of the open-loop output, where that
    ratio is undefined, are left out.
    """
    if len(levels) != len(charges) or len(levels) < 2:
        raise ModelError("need a packet at each of two or more levels")
    if list(levels) != sorted(levels) or len(set(levels)) != len(levels):
        raise ModelError(f"levels {levels} do not rise")
    if charges[0] <= 0:
        raise ModelError(f"no charge delivered at {levels[0]:g} V, the lowest level")
    open_loop = None
    for (v1, v2), (q1, q2) in zip(zip(levels, levels[1:]), zip(charges, charges[1:])):
        if q1 > 0 >= q2:
            open_loop = v1 + q1 * (v2 - v1) / (q1 - q2)
            break
    if open_loop is None:
        (v1, v2), (q1, q2) = levels[-2:], charges[-2:]
        if not q1 > q2:
            raise ModelError(f"packets {q1:.3g} C at {v1:g} V and {q2:.3g} C at {v2:g} V do not fall "
                             f"towards an open-loop output above {v2:g} V")
        open_loop = v2 + q2 * (v2 - v1) / (q1 - q2)
    kept = [(level, (open_loop - level) / (rate * charge)) for level, charge in zip(levels, charges)
            if abs(open_loop - level) > OPEN_LOOP_GUARD]
    for level, resistance in kept:
        if resistance <= 0:
            raise ModelError(f"the packet at {level:g} V has the wrong sign for an open-loop output of "
                             f"{open_loop:.3f} V")
    if len(kept) < 2:
        raise ModelError(f"fewer than two levels away from the open-loop output {open_loop:.3f} V")
    return open_loop, tuple(level for level, _ in kept), tuple(resistance for _, resistance in kept)


def trim_step(ratios):
    """Relative threshold step per trim code, from ratio(code) = ratio(0) / (1 + s code)."""
    if 0 not in ratios or len(ratios) < 2:
        raise ModelError("need the code-0 tap ratio and one more")
    steps = [(ratios[0] / ratio - 1) / code for code, ratio in ratios.items() if code != 0]
    return float(np.mean(steps))


def model_ratio(ratio, step, code):
    return ratio / (1 + step * code)


def comparator_offset(threshold, ratio, step, code, vref):
    """Offset that puts the model's threshold on the measured one at the die's code."""
    return threshold * model_ratio(ratio, step, code) - vref


def model_threshold(params, code, vref):
    """Output at which the model's comparator turns at the die's code."""
    return (vref + params.offset) / model_ratio(params.ratio, params.trim_step, code)


def parameters(packets, trim, vref):
    open_loop, levels, resistances = open_loop_and_resistance(packets.levels, packets.charges)
    ratio = trim.ratios[0]
    step = trim_step(trim.ratios)
    offset = comparator_offset(trim.trimmed_threshold_v, ratio, step, trim.code, vref)
    return Parameters(open_loop, levels, resistances, packets.loss_charge, packets.standing_current,
                      ratio, step, offset)


def parameter_lines(params, packets, range_sel):
    lines = [f"model_open_loop_v = {params.open_loop_v:.4f}",
             f"model_loss_pc = {params.loss_charge * 1e12:.4f}",
             f"model_standing_ua = {params.standing_current * 1e6:.4f}",
             f"model_tap_ratio = {params.ratio:.6f}",
             f"model_trim_step_pct = {params.trim_step * 100:.4f}",
             f"model_offset_mv = {params.offset * 1e3:.3f}"]
    resistances = dict(zip(params.levels, params.resistances))
    for level, charge, rest in zip(packets.levels, packets.charges, packets.rest_charges):
        after = "no skip seen" if np.isnan(rest) else f"{rest * 1e12:.3f} pC after a skip"
        resistance = f"R_out {resistances[level] / 1e3:.2f} kOhm" if level in resistances else \
            "at the open-loop output, left out"
        lines.append(f"# at {level:g} V: packet {charge * 1e12:.3f} pC ({after}), {resistance}")
    lines.append(f"# tap ratio of range {range_sel} at code 0 from the divider's operating point")
    return lines


def measure_packets(header, netlist, root, folder, levels, vdd, vddd):
    """Run the block deck in folder and return the packets."""
    os.makedirs(folder, exist_ok=True)
    vvp = build_pattern(root, folder)
    pumpbench.run_deck(folder, "blocks", block_deck(header, netlist, root, vvp, levels, vdd, vddd))
    raw = read_raw(os.path.join(folder, "blocks.raw"))
    end = record_end(levels)
    if raw.time[-1] < end * (1 - 1e-6):
        raise ModelError(f"the block run stopped at {raw.time[-1]:.4g} s, before {end:g} s")
    return transfer_packets(raw.time, raw.vector("pl2a"), raw.vector("pl2b"),
                            raw.current("vma") + raw.current("vmb"), raw.current("vsup"), vdd, levels)


def corner_file(params, vdd, vref, range_sel, vout_start):
    """SystemVerilog module that sets the model's parameters for one corner by defparam."""
    ratio_name = "TAP_RATIO_2V6" if range_sel else "TAP_RATIO_2V0"
    values = {"VDD": vdd, "VREF": vref, "OPEN_LOOP_V": params.open_loop_v,
              "LEVELS_V": '"' + " ".join(f"{level:g}" for level in params.levels) + '"',
              "OUTPUT_RESISTANCE_OHM": '"' + " ".join(f"{r:.6g}" for r in params.resistances) + '"',
              "TRANSFER_RATE": TRANSFER_RATE, "LOSS_CHARGE": params.loss_charge,
              "STANDING_CURRENT": params.standing_current,
              ratio_name: params.ratio, "TRIM_STEP": params.trim_step,
              "COMPARATOR_OFFSET": params.offset, "VOUT_START": vout_start}
    lines = ["// Model parameters of this corner, written by tools/model_params.py", "`timescale 1ns / 1ps",
             "", "module corner_parameters;"]
    lines += [f"  defparam boostpump_model_tb.u_model.{name} = {_verilog(value)};" for name, value in values.items()]
    return "\n".join(lines + ["endmodule", ""])


def bench_defines(range_sel, code, t_enable, t_stop, trace):
    """Settings of the model testbench, as iverilog -P options."""
    bench = {"T_ENABLE_NS": t_enable * 1e9, "T_STOP_NS": t_stop * 1e9, "RANGE_SEL": range_sel,
             "TRIM_CODE": code & 15, "TRACE": f'"{trace}"'}
    return [f"-Pboostpump_model_tb.{name}={_verilog(value)}" for name, value in bench.items()]


def _verilog(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.9g}"


def run_model(root, folder, params, vdd, vref, range_sel, code, vout_start, t_enable, t_stop):
    """Run the model with the controller in Icarus and return time, output, decision and supply charge."""
    trace = os.path.join(folder, "model_vout.txt")
    vvp = os.path.join(folder, "model.vvp")
    corner = os.path.join(folder, "corner_parameters.sv")
    with open(corner, "w") as handle:
        handle.write(corner_file(params, vdd, vref, range_sel, vout_start))
    command = ["iverilog", "-g2012", "-Wall", "-s", "boostpump_model_tb", "-s", "corner_parameters", "-o", vvp]
    command += bench_defines(range_sel, code, t_enable, t_stop, trace)
    command += [os.path.join(root, name) for name in
                ("rtl/controller.sv", "model/boostpump_model.sv", "model/boostpump_model_tb.sv")] + [corner]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        raise ModelError(f"iverilog failed on the model: {status.stderr.strip()}")
    status = subprocess.run(["vvp", "-n", vvp], cwd=folder, capture_output=True, text=True)
    if status.returncode != 0 or "$finish" not in status.stdout + status.stderr:
        raise ModelError(f"the model run failed: {(status.stdout + status.stderr).strip()[-400:]}")
    return read_trace(trace, t_stop)


def read_trace(path, t_stop):
    """Time, output, decision and supply charge written by the model testbench."""
    rows = []
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text == "# end":
                ended = True
                continue
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                if len(fields) != 4:
                    raise ValueError
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ModelError(f"{path}:{number}: cannot read {text!r}") from None
    if not ended or len(rows) < 2:
        raise ModelError(f"{path} is incomplete")
    data = np.array(rows)
    if data[-1, 0] < t_stop * (1 - 1e-3):
        raise ModelError(f"{path} ends at {data[-1, 0]:g} s, before {t_stop:g} s")

    # Keep the last row at each time, since the testbench writes every change
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def settle_time(t, vout, target, t_enable, band=SETTLE_BAND):
    """Time from enable until the output stays within band of the target."""
    return waveform.settling_time(t, vout, target, band * target, t_enable)
