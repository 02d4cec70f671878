"""Select pin bench figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

from tools import pumpbench  # noqa: E402
from tools.measure import _figure  # noqa: E402
from tools.stress import device_stress  # noqa: E402

BLOCKS = ("xdiv", "xcmp")
EXPECTED = (True, False)
DECISION_DELAY = 6.25e-9


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    raw, devices = pumpbench.open_run(pumpbench.run_folder(), "trimpin")

    # stress of the project's own blocks, each block apart and together
    lines = []
    for block in BLOCKS:
        peak = device_stress(raw, pumpbench.block_devices(devices, (block,)))["lv_max_v"]
        lines += [_figure(f"{block[1:]}_lv_max_v", peak.value),
                  f"# {block[1:]}_lv_max_v at {peak.device.label} {peak.detail}, t = {peak.time * 1e9:.3f} ns"]
    peak = device_stress(raw, pumpbench.block_devices(devices, BLOCKS))["lv_max_v"]
    lines += [_figure("lv_own_max_v", peak.value),
              f"# lv_own_max_v at {peak.device.label} {peak.detail}, t = {peak.time * 1e9:.3f} ns"]

    # decisions before and after the pins move, read by the controller's buffer
    decisions = pumpbench.clocked_decisions(raw.time, raw.vector("cmp_clk"), raw.vector("dec_logic"),
                                            vddd / 2, DECISION_DELAY)
    if len(decisions) != len(EXPECTED):
        raise pumpbench.BenchError(f"{len(decisions)} clock edges, expected {len(EXPECTED)}")
    wrong = sum(high != expected for (_, high), expected in zip(decisions, EXPECTED))
    lines.append(_figure("wrong_decisions", wrong))
    for (edge, high), expected in zip(decisions, EXPECTED):
        lines.append(f"# clock at {edge * 1e9:.3f} ns: {'high' if high else 'low'}, expected {'high' if expected else 'low'}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"trim_pin_post: {error}", file=sys.stderr)
        sys.exit(1)
