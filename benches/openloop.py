"""Open-loop benches from an output preset near its settled value"""

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from tools import openloop, pumpbench  # noqa: E402
from tools.measure import _figure  # noqa: E402
from tools.openloop import Preset  # noqa: E402

# VOUT and VWELL at the start, each with the run that gave it
# The whole circuit starts VOUT above its settled value by what the load drains through the
# controller's lead, and the core starts it below by what the first cycles deliver from the
# preset flying capacitors, so that each output meets its settled value when its pump starts.
WHOLE = {
    "tt": Preset(1.14, 3.1069, 2.9142, "PENDING"),
    "ss_cold": Preset(1.14, 3.0129, 2.7715, "PENDING"),
    "ff_hot": Preset(1.14, 3.1627, 2.9303, "PENDING"),
    "ff_cold": Preset(1.14, 3.1598, 2.9515, "PENDING"),
    "ss_hot": Preset(1.14, 3.0668, 2.8939, "PENDING"),
    "ff_cold_low": Preset(1.14, 3.1241, 2.9203, "PENDING"),
    "ss_res_bcs_cap_wcs": Preset(1.14, 3.0960, 2.8970, "PENDING"),
    "ff_res_wcs_cap_bcs": Preset(1.32, 3.5700, 3.3000, "PENDING"),
}

CORE = {
    "tt": Preset(1.14, 2.9596, 2.9205, "signoff sim signoff/pump_core.toml openloop, commit a7112a1"),
    "ss_cold": Preset(1.14, 2.8502, 2.8086, "signoff sim signoff/pump_core.toml openloop, commit a7112a1"),
    "ff_hot": Preset(1.14, 2.9802, 2.9342, "signoff sim signoff/pump_core.toml openloop, commit a7112a1"),
    "ff_cold": Preset(1.14, 2.9926, 2.9569, "signoff sim signoff/pump_core.toml openloop, commit a7112a1"),
    "ss_hot": Preset(1.14, 2.9266, 2.9030, "signoff sim signoff/crossings.toml core, commit a7112a1"),
    "ff_cold_low": Preset(1.14, 2.9619, 2.9259, "signoff sim signoff/crossings.toml core, commit a7112a1"),
    "ss_res_bcs_cap_wcs": Preset(1.14, 2.9445, 2.9245, "signoff sim signoff/crossings.toml core, commit a7112a1"),
    "ff_res_wcs_cap_bcs": Preset(1.32, 3.3817, 3.3123, "signoff sim signoff/crossings.toml core, commit a7112a1"),
}

# Output time constant, 0.53 to 0.66 us in 3 us runs of either bench at every corner
TAU = 0.6e-6

# deck, presets and the time at which the main pump starts
BENCHES = {
    "whole": ("benches/openloop.sp", WHOLE, 0.58e-6),
    "core": ("benches/core_openloop.sp", CORE, 0.0),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise pumpbench.BenchError(f"usage: openloop.py {'|'.join(BENCHES)}")
    deck, table, t_start = BENCHES[argv[1]]
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = float(os.environ["SIGNOFF_VDD"])
    preset = openloop.preset_for(table, corner, vdd)
    print(f"openloop {argv[1]}: {corner} at {vdd:g} V, preset from {preset.run}", file=sys.stderr)

    # write the deck with its preset and run it
    folder = pumpbench.run_folder()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, deck)) as handle:
        template = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    windows = openloop.deck_windows(template)
    text = openloop.deck_text(template, os.environ["SIGNOFF_HEADER"], netlist_path, netlist, ROOT,
                              {"vout_preset": preset.vout, "vwell_preset": preset.vwell})
    pumpbench.run_deck(folder, "openloop", text)

    # pass the deck's figures on and add the drift
    with open(os.path.join(folder, "openloop.log"), errors="replace") as handle:
        figures, failed = openloop.deck_figures(handle.read())
    drift = openloop.drift_mv(figures)
    lines = [f"{name} = {printed}" for name, (printed, _) in figures.items()]
    lines += [_figure("vout_drift_mv", abs(drift)), _figure("supply_v", vdd),
              f"# corner = {corner}", f"# last window less the one before: {drift:+.3f} mV",
              f"# preset VOUT {preset.vout:.4f} V and VWELL {preset.vwell:.4f} V, from {preset.run}"]

    # estimate the settled output and the start that reaches it
    settled, distance = openloop.settled_estimate(
        figures[openloop.LAST][1], figures[openloop.EARLIER][1], windows, t_start, TAU)
    lines += [_figure("vout_settled_v", settled), _figure("vout_next_start_v", preset.vout - distance),
              f"# VOUT {distance * 1e3:+.1f} mV from its settled value when the pump starts, "
              f"for a {TAU * 1e6:g} us time constant"]
    print("\n".join(lines))
    if failed:
        raise pumpbench.BenchError(f"measures {', '.join(failed)} failed, see {folder}/openloop.log")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, KeyError, OSError) as error:
        print(f"openloop: {error}", file=sys.stderr)
        sys.exit(1)
