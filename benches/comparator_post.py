"""Comparator bench figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

from tools import pumpbench  # noqa: E402
from tools.measure import _figure  # noqa: E402
from tools.stress import device_stress  # noqa: E402

EXPECTED = (True, False, True, False, True, False)
DECISION_DELAY = 6.25e-9


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    raw, devices = pumpbench.open_run(pumpbench.run_folder(), "comparator")
    t = raw.time

    # stress of the comparator alone
    peak = device_stress(raw, pumpbench.block_devices(devices, ("xcmp",)))["lv_max_v"]
    lines = [_figure("lv_own_max_v", peak.value),
             f"# lv_own_max_v at {peak.device.label} {peak.detail}, t = {peak.time * 1e9:.3f} ns"]

    # decisions as the controller reads them
    decisions = pumpbench.clocked_decisions(t, raw.vector("cmp_clk"), raw.vector("dec_logic"), vddd / 2, DECISION_DELAY)
    if len(decisions) != len(EXPECTED):
        raise pumpbench.BenchError(f"{len(decisions)} clock edges, expected {len(EXPECTED)}")
    wrong = sum(high != expected for (_, high), expected in zip(decisions, EXPECTED))
    lines.append(_figure("wrong_decisions", wrong))

    # delay from CMP_CLK to DEC at half of VDDD, the first decision aside because it starts from the operating point
    delays = pumpbench.decision_delays(t, raw.vector("cmp_clk"), raw.vector("dec"), vddd / 2, DECISION_DELAY)
    measured = [delay for _, delay in delays[1:] if delay is not None]
    if wrong == 0 and len(measured) != len(delays) - 1:
        raise pumpbench.BenchError(f"DEC crossed half of VDDD after {len(measured)} of {len(delays) - 1} clock edges")
    if measured:
        lines.append(_figure("delay_ns", max(measured) * 1e9))
        lines.append(f"# delays from {min(measured) * 1e9:.3f} to {max(measured) * 1e9:.3f} ns over {len(measured)} decisions")
    else:
        lines.append("# no decision crossed half of VDDD inside its slot")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        sys.exit(1)
