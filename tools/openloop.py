"""Open-loop bench decks, presets and figures"""

import argparse
import math
import os
import re
import sys
from collections import namedtuple

Preset = namedtuple("Preset", "vdd vout vwell run")

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)((\s+\w+=\s*\S+)*)\s*$")
WINDOW = re.compile(r"^\s*meas\s+tran\s+(\w+)\s+avg\s+v\(vout\)\s+from=(\S+)\s+to=(\S+)\s*$",
                    re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/circuit/(\w+)\.sp\s*$", re.IGNORECASE)
CORNER = re.compile(r"^# corner = (\S+)\s*$", re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\w+)", re.IGNORECASE | re.MULTILINE)
LAST = "vout_v"
EARLIER = "vout_early_v"
SUPPLY_TOLERANCE = 1e-6


class OpenLoopError(ValueError):
    pass


def preset_for(table, corner, vdd):
    """The table's preset at a corner, which must have been taken at the same supply."""
    if not corner:
        raise OpenLoopError("no corner was given")
    if corner not in table:
        raise OpenLoopError(f"no preset for corner {corner!r}; the table holds {', '.join(sorted(table))}")
    preset = table[corner]
    if abs(preset.vdd - float(vdd)) > SUPPLY_TOLERANCE:
        raise OpenLoopError(f"the preset for {corner} was taken at {preset.vdd:g} V, not {float(vdd):g} V")
    return preset


def deck_text(template, header, netlist_path, netlist, root, params):
    """The deck with the sign-off header and netlist after its title and the preset as parameters.

    A .include of circuit/CELL.sp is dropped where the netlist defines CELL, as
    the sign-off tool drops a deck's own copy of a cell it supplies.
    """
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise OpenLoopError("the deck has no title line")
    defined = {name.lower() for name in SUBCKT.findall(netlist)}
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line.strip())
        if found and found.group(1).lower() in defined:
            continue
        body.append(line.replace("$ROOT", root))
    head = [lines[0], f".include {header}", f".include {netlist_path}"]
    if params:
        head.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()))
    return "\n".join(head + body) + "\n"


def deck_figures(log):
    """Figures that a deck printed as 'name = number', in order, and the measures that failed."""
    figures = {}
    failed = []
    for line in log.splitlines():
        missed = FAILED.match(line)
        if missed:
            failed.append(missed.group(1))
            continue
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.group(1), found.group(2)
        try:
            value = float(text)
        except ValueError:
            raise OpenLoopError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise OpenLoopError(f"{name} = {text} is not finite")
        if name in figures and figures[name][1] != value:
            raise OpenLoopError(f"{name} was printed twice, {figures[name][0]} and {text}")
        figures[name] = (text, value)
    return figures, failed


def drift_mv(figures):
    """Mean of the last window less the mean of the one before, in mV."""
    for name in (LAST, EARLIER):
        if name not in figures:
            raise OpenLoopError(f"the deck printed no {name}")
    return (figures[LAST][1] - figures[EARLIER][1]) * 1e3


def spice_number(text):
    """A SPICE number with an optional scale suffix (0.95u)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip(), re.IGNORECASE)
    if not found:
        raise OpenLoopError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIX.get(found.group(2).lower(), 1.0)


def deck_windows(template):
    """Windows of the last two output means in the deck: (from, to) of LAST and EARLIER."""
    windows = {name: (spice_number(start), spice_number(end)) for name, start, end in WINDOW.findall(template)}
    for name in (LAST, EARLIER):
        if name not in windows:
            raise OpenLoopError(f"the deck measures no mean of v(vout) named {name}")
        start, end = windows[name]
        if not 0 <= start < end:
            raise OpenLoopError(f"the window of {name} is {start:g} to {end:g} s")
    if windows[EARLIER][1] > windows[LAST][0]:
        raise OpenLoopError(f"{EARLIER} does not end before {LAST} begins")
    return windows[LAST], windows[EARLIER]


def decay_share(window, t_start, tau):
    """Mean of exp(-(t - t_start) / tau) over a window."""
    start, end = window
    return tau / (end - start) * (math.exp(-(start - t_start) / tau) - math.exp(-(end - t_start) / tau))


def settled_estimate(last, earlier, windows, t_start, tau):
    """Settled output and the output's distance from it at t_start, from two window means.

    The output is taken to settle as one exponential with time constant tau from t_start.
    """
    if not tau > 0:
        raise OpenLoopError(f"time constant {tau:g} s is not positive")
    last_share = decay_share(windows[0], t_start, tau)
    earlier_share = decay_share(windows[1], t_start, tau)
    distance = (earlier - last) / (earlier_share - last_share)
    return last - distance * last_share, distance


def run_figures(folder):
    """Corner and figures of one finished bench run, from its command log."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise OpenLoopError(f"{path} not found")
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures, failed = deck_figures(text)
    if failed:
        raise OpenLoopError(f"{path}: measures {', '.join(failed)} failed")
    for name in (LAST, "vwell_v", "vout_drift_mv", "supply_v", "vout_settled_v", "vout_next_start_v"):
        if name not in figures:
            raise OpenLoopError(f"{path}: no {name}")
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise OpenLoopError(f"{path}: {len(corners)} corner lines, expected one")
    return corners[0], {name: value for name, (_, value) in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settled open-loop values of bench runs and the presets that reach them.")
    parser.add_argument("folders", nargs="+", help="a bench's folder of a sign-off run, spec/BENCH, one run per corner")
    parser.add_argument("--run", required=True, help="the runs, as each row names them")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            if not os.path.isdir(folder):
                raise OpenLoopError(f"{folder} is not a folder")
            runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
            if not runs:
                raise OpenLoopError(f"{folder} holds no run")
            print(f"# {folder}")
            for run in runs:
                corner, figures = run_figures(os.path.join(folder, run))
                print(f'    "{corner}": Preset({figures["supply_v"]:g}, {figures["vout_next_start_v"]:.4f}, '
                      f'{figures["vwell_v"]:.4f}, "{args.run}"),')
                print(f'    # settled {figures["vout_settled_v"]:.4f} V, last window {figures[LAST]:.4f} V, '
                      f'drift {figures["vout_drift_mv"]:.2f} mV')
    except OpenLoopError as error:
        print(f"openloop presets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
