"""Stress of the kit's interface cells alone"""

import os
import sys

sys.path.insert(0, os.getcwd())

from tools import pumpbench  # noqa: E402
from tools.stress import device_stress  # noqa: E402
from tools.measure import _figure  # noqa: E402


def main():
    raw, devices = pumpbench.open_run(pumpbench.run_folder(), "kitcells")
    lines = []
    for cell in ("xbuf", "xinv"):
        own = [device for device in devices if device.name.split(".")[1:2] == [cell]]
        if not own:
            raise pumpbench.BenchError(f"no transistor of {cell} in the listing")
        peak = device_stress(raw, own)["lv_max_v"]
        lines += [_figure(f"{cell[1:]}_lv_max_v", peak.value),
                  f"# {cell[1:]}_lv_max_v at {peak.device.label} {peak.detail}, t = {peak.time * 1e9:.3f} ns"]
    peak = device_stress(raw, devices)["lv_max_v"]
    lines.append(_figure("lv_max_v", peak.value))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"kit_cells_post: {error}", file=sys.stderr)
        sys.exit(1)
