"""Figures of the whole-circuit benches from their raw files"""

import os
import re
import subprocess
import sys

import numpy as np

from tools import trim_search, waveform
from tools.measure import _figure
from tools.rawfile import read_raw
from tools.stress import device_stress, read_listing

RANGES = {0: 2.0, 1: 2.6}
STAGE1_NODES = ("xbp.n1a", "xbp.n1b")
KIT_CELLS = "xbp.xctl."
DECISION = "xbp.dec"
LOGIC_LEVEL = 0.5
SKIPPED_CYCLES = 2
SETTLED_CYCLES = 2


# A whole-circuit run that ngspice stops with "timestep too small" (a comparator
# latch that regenerates within one capped step, design failure note on runs stopped
# by a longer step cap) is run once more from the start with its step cap divided by
# RERUN_CAP_DIVISOR: a tighter run, never a looser one.
RERUN_CAP_DIVISOR = 2
# ngspice's stderr shares the log with its stdout, so the line may begin mid-line.
STOPPED = re.compile(r"TRAN:\s+Timestep too small; time = ([-+0-9.e]+), timestep = ")
TRAN = re.compile(r"^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)([ \t]+uic)?[ \t]*$", re.MULTILINE | re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BenchError(ValueError):
    pass


def range_select(text):
    """Range pin value as the sign-off tool passes it, 0 or 1 (also written 0.0 or 1.0)."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"range {text!r} is not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"range {text!r} is not 0 or 1")
    return int(value)


def range_volts(text):
    """Output of the range pin value as the sign-off tool passes it."""
    return RANGES[range_select(text)]


def enable_edges(t, enable, vddd):
    """Rising and falling times of the enable pin at half its supply."""
    level = LOGIC_LEVEL * vddd
    return (list(waveform.crossings(t, enable, level, "rise")),
            list(waveform.crossings(t, enable, level, "fall")))


def regulation(t, out, edges, target):
    """Mean and error over the whole limit cycles between edges, and the largest ripple of one cycle."""
    edges = np.asarray(edges, dtype=float)
    ripples = waveform.cycle_ripples(t, out, edges)
    mean, _ = waveform.mean_and_ripple(t, out, edges[0], edges[-1])
    worst = int(np.argmax(ripples))
    return {"mean_v": mean, "error_pct": abs(mean - target) / target * 100,
            "ripple_mv": float(ripples[worst]) * 1e3, "cycles": int(edges.size - 1),
            "start": float(edges[0]), "end": float(edges[-1]), "worst_start": float(edges[worst])}


def steady_regulation(t, out, decision, vdd, target, t_from):
    """Regulation figures from the end of the start-up burst to the last whole limit cycle.

    A limit cycle runs from one rising decision to the next. The window opens
    after the first SKIPPED_CYCLES cycles that follow the first high decision at
    or after t_from.
    """
    edges = waveform.steady_edges(t, decision, LOGIC_LEVEL * vdd, t_from, SKIPPED_CYCLES)
    return regulation(t, out, edges, target)


def settled_regulation(t, out, decision, vdd, target, t_end, span):
    """Regulation figures over the last two or more whole limit cycles before t_end.

    More cycles are taken where more than two end within span of the last one.
    """
    edges = waveform.last_edges(t, decision, LOGIC_LEVEL * vdd, t_end, SETTLED_CYCLES, span)
    return regulation(t, out, edges, target)


def settled_figures(t, out, decision, vdd, target, t_end, span):
    """Settled regulation figures before t_end, with a plain window where the loop never skipped.

    Where the decision never rose before t_end, the loop has not begun to skip and
    the output is still rising: the mean over the last span before t_end is taken
    instead, so it shows as a large error rather than no figure. A loop that has
    begun to skip must have two whole limit cycles before t_end.
    """
    rises = waveform.crossings(t, decision, LOGIC_LEVEL * vdd, "rise")
    if np.any(rises <= t_end):
        return settled_regulation(t, out, decision, vdd, target, t_end, span)
    mean, ripple = waveform.mean_and_ripple(t, out, t_end - span, t_end)
    return {"mean_v": mean, "error_pct": abs(mean - target) / target * 100, "ripple_mv": ripple * 1e3,
            "cycles": 0, "start": t_end - span, "end": t_end}


def cycle_window(t, decision, vdd, t0, t1):
    """First and last rising decision in [t0, t1], with the whole limit cycles between."""
    return waveform.whole_cycles(t, decision, LOGIC_LEVEL * vdd, t0, t1)


def decision_threshold(t, out, clock, decision, vdd, t0, t1, delay=5e-9):
    """Output level at which the comparator turns, from its own decisions in [t0, t1].

    The output is sampled at each rising clock edge and the decision read
    delay later. Returns the highest output that read low, the lowest that read
    high, and their mean; the first exceeds the second where decisions overlap.
    """
    level = LOGIC_LEVEL * vdd
    edges = waveform.crossings(t, clock, level, "rise")
    edges = edges[(edges >= t0) & (edges + delay <= min(t1, t[-1]))]
    if edges.size == 0:
        raise BenchError("the comparator clock never rose in the window")
    at_edge = np.interp(edges, t, out)
    high = np.interp(edges + delay, t, decision) > level
    if high.all() or not high.any():
        raise BenchError(f"all {edges.size} decisions read {'high' if high.all() else 'low'}")
    highest_low = float(at_edge[~high].max())
    lowest_high = float(at_edge[high].min())
    return highest_low, lowest_high, (highest_low + lowest_high) / 2


def _peak_lines(results, names):
    lines = []
    for key, printed in names:
        if key not in results:
            raise BenchError(f"{printed} was not measured")
        peak = results[key]
        lines.append(_figure(printed, peak.value))
        where = f"node {peak.detail}" if peak.device is None else f"{peak.device.label} {peak.detail}"
        lines.append(f"# {printed} at {where}, t = {peak.time * 1e6:.4f} us")
    return lines


def own_devices(devices):
    """Transistors of the project's own blocks, without the kit's interface cells."""
    own = [device for device in devices if KIT_CELLS not in device.name]
    if not own or len(own) == len(devices):
        raise BenchError(f"{len(devices) - len(own)} of {len(devices)} devices are in the kit's cells, "
                         f"expected some but not all")
    return own


def kit_devices(devices):
    """Transistors of the kit's interface cells alone."""
    kit = [device for device in devices if KIT_CELLS in device.name]
    if not kit or len(kit) == len(devices):
        raise BenchError(f"{len(kit)} of {len(devices)} devices are in the kit's cells, "
                         f"expected some but not all")
    return kit


def block_devices(devices, blocks):
    """Transistors of the named top-level instances, each of which must hold some."""
    found = {}
    for device in devices:
        parts = device.name.split(".")
        if len(parts) > 2 and parts[1] in blocks:
            found.setdefault(parts[1], []).append(device)
    missing = [block for block in blocks if block not in found]
    if missing:
        raise BenchError(f"no transistor of {', '.join(missing)} in the listing")
    return [device for block in blocks for device in found[block]]


def clocked_decisions(t, clock, decision, level, delay):
    """Decision read delay after each rising clock edge, as (edge time, high) pairs."""
    edges = waveform.crossings(t, clock, level, "rise")
    if edges.size == 0:
        raise BenchError("the comparator clock never rose")
    late = edges[edges + delay > t[-1]]
    if late.size:
        raise BenchError(f"the record ends {delay * 1e9:.2f} ns after the clock edge at {late[0] * 1e9:.3f} ns")
    high = np.interp(edges + delay, t, decision) > level
    return [(float(edge), bool(value)) for edge, value in zip(edges, high)]


def decision_delays(t, clock, decision, level, window):
    """Time from each rising clock edge to the decision's last crossing of level within window.

    Returns (edge time, delay) pairs, with None where the decision did not cross.
    """
    edges = waveform.crossings(t, clock, level, "rise")
    if edges.size == 0:
        raise BenchError("the comparator clock never rose")
    if edges[-1] + window > t[-1]:
        raise BenchError(f"the record ends {window * 1e9:.2f} ns after the clock edge at {edges[-1] * 1e9:.3f} ns")
    passes = waveform.crossings(t, decision, level, "both")
    delays = []
    for edge in edges:
        inside = passes[(passes > edge) & (passes <= edge + window)]
        delays.append((float(edge), float(inside[-1] - edge) if inside.size else None))
    return delays


def stress_lines(raw, devices, t0=None, t1=None, stage_nodes=True):
    """Stress, forward bias and, unless told not to, the lowest stage-1 node, as printed figures.

    The lv stress is printed three times: over every device, over the project's own
    blocks alone (lv_own_max_v) and over the kit's interface cells alone (lv_kit_max_v).
    """
    results = device_stress(raw, devices, t0, t1, STAGE1_NODES if stage_nodes else ())
    names = (("lv_max_v", "lv_max_v"), ("hv_max_v", "hv_max_v"),
             ("well_fwd_max_v", "well_fwd_max_v"), ("body_fwd_max_v", "body_fwd_max_v"))
    if stage_nodes:
        names += (("node_min_v", "n1_min_v"),)
    lines = _peak_lines(results, names)
    own = device_stress(raw, own_devices(devices), t0, t1)
    kit = device_stress(raw, kit_devices(devices), t0, t1)
    return (lines + _peak_lines(own, (("lv_max_v", "lv_own_max_v"),))
            + _peak_lines(kit, (("lv_max_v", "lv_kit_max_v"),)))


def forward_lines(raw, devices, t0, t1, printed):
    """Worst well forward bias of the PMOS over [t0, t1], printed under the given name."""
    results = device_stress(raw, devices, t0, t1)
    return _peak_lines(results, (("well_fwd_max_v", printed),))


def reenable_lines(raw, devices, cases, span):
    """hv stress and VOUT of each disable and re-enable with VOUT charged, and the worst case.

    Each case is (name, disable time, re-enable time). Its window runs from the
    disable to span after the re-enable. Prints NAME_vout_v at the re-enable and
    NAME_hv_max_v for each case, then reenable_hv_max_v, the larger of them.
    """
    if not cases:
        raise BenchError("no disable to read")
    t = raw.time
    out = raw.vector("vout")
    lines = []
    worst = None
    for name, off, on in cases:
        if not off < on:
            raise BenchError(f"the {name} disable at {off:.4g} s does not end before its re-enable at {on:.4g} s")
        peak = device_stress(raw, devices, off, on + span)["hv_max_v"]
        lines.append(_figure(f"{name}_vout_v", float(np.interp(on, t, out))))
        lines += _peak_lines({name: peak}, ((name, f"{name}_hv_max_v"),))
        if worst is None or peak.value > worst[1].value:
            worst = (name, peak)
    name, peak = worst
    lines += [_figure("reenable_hv_max_v", peak.value),
              f"# reenable_hv_max_v in the {name} case, at {peak.device.label} {peak.detail}, t = {peak.time * 1e6:.4f} us"]
    return lines


def lowest_stage1(raw, t0, t1):
    """Lowest stage-1 node in [t0, t1], with its name."""
    t = raw.time
    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise BenchError(f"no sample in [{t0:g}, {t1:g}] s")
    lows = [(float(raw.vector(node)[inside].min()), node) for node in STAGE1_NODES]
    return min(lows)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return folder


def seconds(text):
    """A SPICE time such as 0.1n or 4e-06 in seconds."""
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)s?", text.strip().lower())
    try:
        value = float(match.group(1)) * SCALE[match.group(2)]
    except (AttributeError, ValueError):
        raise BenchError(f"garbled time {text!r} in the .tran line") from None
    if value <= 0:
        raise BenchError(f"time {text!r} in the .tran line is not positive")
    return value


def rerun_text(text):
    """The deck with the step cap of its one .tran line divided by RERUN_CAP_DIVISOR."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} .tran lines with a step cap, not one")
    cap = seconds(found[0][3]) / RERUN_CAP_DIVISOR
    return TRAN.sub(lambda match: f".tran {match.group(1)} {match.group(2)} {match.group(3)} {cap:.4g}{match.group(5) or ''}", text)


def stop_time(log):
    """The time at which ngspice stopped a transient with "timestep too small", or None."""
    found = STOPPED.search(log)
    return None if found is None else float(found.group(1))


def _ngspice(folder, stem):
    with open(os.path.join(folder, f"{stem}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"{stem}.log"), errors="replace") as log:
        return status, log.read()


def run_deck(folder, stem, text):
    """Write stem.sp with the kit's .spiceinit into folder and run it in ngspice, logged in stem.log.

    A run that ngspice stops with "timestep too small" is run once more from the
    start with its step cap divided by RERUN_CAP_DIVISOR; the stopped run keeps its
    deck and log as stem.stopped.sp and stem.stopped.log. Returns the number of
    such reruns, 0 or 1; any other failure, or a rerun that fails, raises.
    """
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(trim_search.spiceinit_text())
    with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
        handle.write(text)
    status, log = _ngspice(folder, stem)
    if status == 0:
        return 0
    stopped = stop_time(log)
    if stopped is None:
        raise BenchError(f"ngspice exited with {status}, see {folder}/{stem}.log")
    again = rerun_text(text)
    for suffix in ("sp", "log"):
        os.replace(os.path.join(folder, f"{stem}.{suffix}"), os.path.join(folder, f"{stem}.stopped.{suffix}"))
    print(f"{stem}: ngspice stopped with 'timestep too small' at {stopped:.6g} s; "
          f"running it again from the start with the step cap divided by {RERUN_CAP_DIVISOR}", file=sys.stderr)
    with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
        handle.write(again)
    status, log = _ngspice(folder, stem)
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on the run again with a shorter step cap, see {folder}/{stem}.log")
    return 1


def open_run(folder, stem):
    raw = read_raw(os.path.join(folder, f"{stem}.raw"))
    devices = read_listing(os.path.join(folder, "listing.txt"))
    return raw, devices
