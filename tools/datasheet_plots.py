"""Datasheet plots from a sign-off run of the boost pump"""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import model  # noqa: E402
from tools import model_params, trim_search  # noqa: E402
from tools.rawfile import read_raw  # noqa: E402

RANGES = {0: 2.0, 1: 2.6}
CORNERS = ("tt", "ss_cold", "ff_hot")
SHOWN = 3.8e-6
STARTUP_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "startup.sp")
WIDTH = 6.4
HEIGHT = 3.6


class PlotError(RuntimeError):
    pass


def run_folder(spec, bench, corner, range_sel, sample=None):
    """Run folder of one bench run; the sign-off tool writes range 1 as 1 or 1.0."""
    pattern = f"{corner}_range_sel_{range_sel}*" + (f"_sample_{sample}" if sample else "")
    found = [path for path in glob.glob(os.path.join(spec, bench, pattern))
             if re.fullmatch(rf"{corner}_range_sel_{range_sel}(\.0)?" + (f"_sample_{sample}" if sample else ""),
                             os.path.basename(path))]
    if len(found) != 1:
        raise PlotError(f"{len(found)} run folders for {bench} at {corner}, range {range_sel}")
    return found[0]


def startup_enable(deck):
    """First enable time of the start-up deck, from its t_en1 parameter."""
    with open(deck) as handle:
        found = re.search(r"^\.param t_en1=([0-9.]+)u\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise PlotError(f"no .param t_en1 in {deck}")
    return float(found.group(1)) * 1e-6


def startup_plot(spec, out):
    """Output from 0 V at tt against time from enable, transistors against the model, both ranges."""
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for range_sel, colour in ((0, "tab:blue"), (1, "tab:red")):
        raw = read_raw(os.path.join(run_folder(spec, "startup", "tt", range_sel), "startup.raw"))
        t = raw.time - startup_enable(STARTUP_DECK)
        inside = (t >= -0.1e-6) & (t <= SHOWN)
        axis.plot(t[inside] * 1e6, raw.vector("vout")[inside], color=colour,
                  label=f"{RANGES[range_sel]:.1f} V range, transistors (extracted core)")
        trace = os.path.join(run_folder(spec, "model", "tt", range_sel), "model_vout.txt")
        t, vout, _, _ = model_params.read_trace(trace, 0.0)
        t = t - model.T_ENABLE
        inside = (t >= -0.1e-6) & (t <= SHOWN)
        axis.plot(t[inside] * 1e6, vout[inside], color=colour, linestyle="--",
                  label=f"{RANGES[range_sel]:.1f} V range, model")
        for edge in (0.97, 1.03):
            axis.axhline(RANGES[range_sel] * edge, color=colour, linewidth=0.5, linestyle=":")
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Start-up from 0 V into 50 pF and 10 uA, tt")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "startup.png"))


def ripple_plot(spec, out):
    """Regulated output over the last microsecond of the steady runs at each corner, 2.6 V range."""
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, colour in zip(CORNERS, ("tab:green", "tab:blue", "tab:red")):
        raw = read_raw(os.path.join(run_folder(spec, "steady", corner, 1), "steady.raw"))
        inside = raw.time >= raw.time[-1] - 1e-6
        t = raw.time[inside]
        axis.plot((t - t[0]) * 1e9, raw.vector("vout")[inside], color=colour, label=corner)
    axis.axhline(2.6, color="black", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Regulated output, 2.6 V range, 10 uA, extracted core")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "ripple.png"))


def trim_plot(spec, values, out):
    """Threshold against trim code at tt, and the trimmed error of every sample at each corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH * 1.4, HEIGHT))
    for range_sel, colour in ((0, "tab:blue"), (1, "tab:red")):
        folders = sorted(glob.glob(os.path.join(spec, "trim", f"tt_range_sel_{range_sel}*_sample_*")))
        if not folders:
            raise PlotError(f"no trim runs at tt in range {range_sel}")
        for folder in folders:
            with open(os.path.join(folder, f"trim_range{range_sel}.log")) as handle:
                text = handle.read()
            _, offset, _, _, _, ratios = trim_search.parse_output(
                text, range_sel, trim_search.DEFAULT_VREF, trim_search.TRIM_VDD, trim_search.TRIM_VDD)
            codes = sorted(ratios)
            thresholds = [trim_search.predicted_threshold(trim_search.DEFAULT_VREF, offset, ratios[code])
                          for code in codes]
            left.plot(codes, thresholds, color=colour, linewidth=0.5, alpha=0.6)
        left.axhline(RANGES[range_sel], color=colour, linewidth=1.0, linestyle="--",
                     label=f"{RANGES[range_sel]:.1f} V range, {len(folders)} samples")
    left.set_xlabel("trim code")
    left.set_ylabel("threshold at VOUT (V)")
    left.set_title("Threshold against trim code, tt, 1.2 V, 27 C", fontsize=9)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    errors = trimmed_errors(values)
    for position, corner in enumerate(CORNERS):
        for range_sel, colour in ((0, "tab:blue"), (1, "tab:red")):
            points = errors.get((corner, range_sel), [])
            if not points:
                raise PlotError(f"no trimmed threshold rows at {corner}, range {range_sel}")
            offset = position + (0.15 if range_sel else -0.15)
            right.plot(np.full(len(points), offset), points, "o", color=colour, markersize=3,
                       label=f"{RANGES[range_sel]:.1f} V range" if position == 0 else None)
    right.axhline(3.0, color="black", linewidth=0.8, linestyle="--", label="limit")
    right.set_xticks(range(len(CORNERS)), CORNERS)
    right.set_ylabel("trimmed threshold error (%)")
    right.set_title("After trim, each mismatch sample", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    save(figure, os.path.join(out, "trim.png"))


def trimmed_errors(values):
    """Trimmed threshold errors of values.csv, by corner and range."""
    errors = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "trimmed_threshold":
                continue
            where = row["where"].split()
            match = [re.fullmatch(r"range_sel=([01])(\.0)?", field) for field in where]
            ranges = [int(found.group(1)) for found in match if found]
            if not where or len(ranges) != 1:
                raise PlotError(f"cannot read the run {row['where']!r} in {values}")
            try:
                value = float(row["value"])
            except ValueError:
                raise PlotError(f"value {row['value']!r} of {row['where']!r} is not a number") from None
            errors.setdefault((where[0], ranges[0]), []).append(value)
    return errors


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet plots: wrote {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("spec", help="the run's spec folder, build/signoff/boostpump/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    values = os.path.join(args.spec, "values.csv")
    try:
        if not os.path.isfile(values):
            raise PlotError(f"{values} not found")
        os.makedirs(args.out, exist_ok=True)
        startup_plot(args.spec, args.out)
        ripple_plot(args.spec, args.out)
        trim_plot(args.spec, values, args.out)
    except (PlotError, OSError, ValueError, trim_search.TrimError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
