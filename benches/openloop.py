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
    "tt": Preset(1.14, 3.0971, 2.8842, "make openloop-presets, commit 09d2d9f"),
    "ss_cold": Preset(1.14, 3.0363, 2.8122, "make openloop-presets, second pass, commit 09d2d9f"),
    "ff_hot": Preset(1.14, 3.1660, 2.9147, "make openloop-presets, commit 09d2d9f"),
    "ff_cold": Preset(1.14, 3.1541, 2.9354, "make openloop-presets, commit 09d2d9f"),
    "ss_hot": Preset(1.14, 3.0792, 2.8558, "make openloop-presets, commit 09d2d9f"),
    "ff_cold_low": Preset(1.14, 3.1147, 2.9044, "make openloop-presets, commit 09d2d9f"),
    "ss_res_bcs_cap_wcs": Preset(1.14, 3.1123, 2.8876, "make openloop-presets, commit 09d2d9f"),
    "ff_res_wcs_cap_bcs": Preset(1.32, 3.4500, 3.4500, "settled 3.353 V in make openloop-presets, commit 09d2d9f, plus the lead drain, with VWELL at VOUT"),
}

CORE = {
    "tt": Preset(1.14, 2.9319, 2.8919, "make openloop-presets, commit 09d2d9f"),
    "ss_cold": Preset(1.14, 2.8882, 2.8334, "make openloop-presets, commit 09d2d9f"),
    "ff_hot": Preset(1.14, 2.9552, 2.9178, "make openloop-presets, commit 09d2d9f"),
    "ff_cold": Preset(1.14, 2.9750, 2.9380, "make openloop-presets, commit 09d2d9f"),
    "ss_hot": Preset(1.14, 2.9185, 2.8590, "make openloop-presets, commit 09d2d9f"),
    "ff_cold_low": Preset(1.14, 2.9414, 2.9042, "make openloop-presets, commit 09d2d9f"),
    "ss_res_bcs_cap_wcs": Preset(1.14, 2.9577, 2.8926, "make openloop-presets, commit 09d2d9f"),
    "ff_res_wcs_cap_bcs": Preset(1.32, 3.3533, 3.2983, "make openloop-presets, commit 09d2d9f"),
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
    reruns = pumpbench.run_deck(folder, "openloop", text)

    # pass the deck's figures on and add the drift
    with open(os.path.join(folder, "openloop.log"), errors="replace") as handle:
        figures, failed = openloop.deck_figures(handle.read())
    drift = openloop.drift_mv(figures)
    lines = [f"{name} = {printed}" for name, (printed, _) in figures.items()]
    lines += [_figure("vout_drift_mv", abs(drift)), _figure("supply_v", vdd), _figure("reruns", reruns),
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
