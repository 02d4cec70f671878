"""Bench measurements from the command line"""

import argparse
import sys

import numpy as np

from tools import waveform
from tools.rawfile import read_raw
from tools.stress import device_stress, read_listing

MIN_MARKER_SWING = 0.1


def _figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def stress(args):
    raw = read_raw(args.raw)
    devices = read_listing(args.listing)
    min_nodes = [node for node in (args.min_nodes or "").split(",") if node.strip()]
    if args.min_nodes is not None and not min_nodes:
        raise ValueError("--min-nodes names no node")
    results = device_stress(raw, devices, args.t0, args.t1, min_nodes)

    lines = []
    for key, printed in (("lv_max_v", "lv_max_v"), ("hv_max_v", "hv_max_v"),
                         ("well_fwd_max_v", "well_fwd_max_v"), ("body_fwd_max_v", "body_fwd_max_v"),
                         ("node_min_v", "n1_min_v")):
        if key not in results:
            lines.append(f"# {printed} not measured, no such devices or nodes")
            continue
        peak = results[key]
        lines.append(_figure(printed, peak.value))
        where = f"node {peak.detail}" if peak.device is None else \
            f"{peak.device.label} ({peak.device.flavour} {peak.device.polarity}mos) {peak.detail}"
        lines.append(f"# {printed} at {where}, t = {peak.time:.6g} s")
    return lines


def regulation(args):
    if not args.target > 0:
        raise ValueError("--target must be positive")
    if (args.supply_v is None) != (args.supply_i is None):
        raise ValueError("--supply-v and --supply-i go together")

    # read every vector in one pass over the file
    raw = read_raw(args.raw)
    t = raw.time
    wanted = [raw.index(args.out), raw.index(args.marker)]
    if args.supply_v is not None:
        wanted += [raw.index(args.supply_v), raw.current_index(args.supply_i)]
    table = raw.columns(wanted)
    out, marker = table[:, 0], table[:, 1]
    if args.supply_v is not None:
        supply_v, supply_i = table[:, 2], table[:, 3]

    # find whole cycles at the marker midpoint unless a level is given
    level = args.marker_level
    if level is None:
        span = marker[(t >= args.t0) & (t <= args.t1)]
        if span.size == 0 or span.max() - span.min() < MIN_MARKER_SWING:
            raise ValueError(f"marker {args.marker} swings less than {MIN_MARKER_SWING} V in the window")
        level = (span.max() + span.min()) / 2
    cycles = waveform.whole_cycles(t, marker, level, args.t0, args.t1)

    mean, ripple = waveform.mean_and_ripple(t, out, cycles.start, cycles.end)
    lines = [
        _figure("mean_v", mean),
        _figure("error_pct", abs(mean - args.target) / args.target * 100),
        _figure("ripple_mv", ripple * 1e3),
        _figure("cycles", cycles.count),
        _figure("window_us", (cycles.end - cycles.start) * 1e6),
    ]
    if args.supply_v is not None:
        power = waveform.delivered_power(t, supply_v, supply_i, cycles.start, cycles.end)
        if power <= 0:
            raise ValueError(f"supply {args.supply_i} delivers {power:.3g} W, check the source orientation")
        lines.append(_figure("power_uw", power * 1e6))
    lines.append(f"# whole cycles from {cycles.start:.6g} s to {cycles.end:.6g} s, marker level {level:.4g} V")
    return lines


def settling(args):
    if not args.target > 0 or not args.band_pct > 0:
        raise ValueError("--target and --band-pct must be positive")
    raw = read_raw(args.raw)
    band = args.target * args.band_pct / 100
    settle = waveform.settling_time(raw.time, raw.vector(args.out), args.target, band, args.t_start)
    return [_figure("settle_us", settle * 1e6),
            f"# within {args.target:g} V +- {band * 1e3:.4g} mV from t = {args.t_start + settle:.6g} s"]


def parser():
    main = argparse.ArgumentParser(prog="python3 -m tools.measure", description=__doc__)
    commands = main.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("stress", help="terminal voltages of every sg13g2 transistor")
    sub.add_argument("--raw", required=True)
    sub.add_argument("--listing", required=True, help="output of 'listing e'")
    sub.add_argument("--t0", type=float)
    sub.add_argument("--t1", type=float)
    sub.add_argument("--min-nodes", help="comma-separated nodes for n1_min_v")
    sub.set_defaults(run=stress)

    sub = commands.add_parser("regulation", help="mean, ripple and power over whole limit cycles")
    sub.add_argument("--raw", required=True)
    sub.add_argument("--out", required=True)
    sub.add_argument("--marker", required=True, help="comparator decision, cycles start on its rise")
    sub.add_argument("--marker-level", type=float, help="default: middle of the marker swing")
    sub.add_argument("--target", type=float, required=True)
    sub.add_argument("--t0", type=float, required=True)
    sub.add_argument("--t1", type=float, required=True)
    sub.add_argument("--supply-v", help="supply node")
    sub.add_argument("--supply-i", help="supply source, as vdd or i(vdd)")
    sub.set_defaults(run=regulation)

    sub = commands.add_parser("settling", help="settling time into a band around the target")
    sub.add_argument("--raw", required=True)
    sub.add_argument("--out", required=True)
    sub.add_argument("--target", type=float, required=True)
    sub.add_argument("--band-pct", type=float, required=True)
    sub.add_argument("--t-start", type=float, required=True)
    sub.set_defaults(run=settling)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        lines = args.run(args)
    except (ValueError, KeyError, OSError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
