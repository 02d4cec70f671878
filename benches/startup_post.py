"""Start-up bench figures"""

import os
import sys

sys.path.insert(0, os.getcwd())

from tools import pumpbench, waveform  # noqa: E402
from tools.measure import _figure  # noqa: E402

SETTLED_WINDOW = 0.5e-6
RESTART_LIMIT = 0.5
BAND_PCT = 3
RAMP_END = 0.2e-6
REENABLE_SPAN = 1e-6
# disables with VOUT charged, in the 2.6 V range, in the order of the deck
CHARGED_OFF = ("off_200ns", "off_1us")


def figure_lines():
    """Figures of the start-up run in the sign-off run folder."""
    range_sel = pumpbench.range_select(os.environ.get("SIGNOFF_RANGE_SEL"))
    target = pumpbench.RANGES[range_sel]
    charged = CHARGED_OFF if range_sel == 1 else ()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    raw, devices = pumpbench.open_run(pumpbench.run_folder(), "startup")
    t = raw.time
    out = raw.vector("vout")

    # find the schedule in the enable pin
    rises, falls = pumpbench.enable_edges(t, raw.vector("en"), vddd)
    if len(rises) != 2 + len(charged) or len(falls) != 1 + len(charged):
        raise pumpbench.BenchError(f"enable rose {len(rises)} and fell {len(falls)} times, "
                                   f"expected {2 + len(charged)} and {1 + len(charged)}")
    start, end = rises[0], falls[0]

    # settled error over the last whole limit cycles before the disable
    # Where the loop has not begun to skip, the plain last half microsecond is taken
    # instead, so an output still rising shows as a large error rather than no figure.
    decision = raw.vector(pumpbench.DECISION)
    figures = pumpbench.settled_figures(t, out, decision, vdd, target, end, SETTLED_WINDOW)
    where = f"over {figures['cycles']} limit cycles" if figures["cycles"] else "over the window, no limit cycle yet"
    lines = [_figure("error_pct", figures["error_pct"]), _figure("ripple_mv", figures["ripple_mv"]),
             f"# mean {figures['mean_v']:.4f} V {where}, {(figures['start'] - start) * 1e6:.3f} "
             f"to {(figures['end'] - start) * 1e6:.3f} us after enable"]
    inside = t <= end
    try:
        settle = waveform.settling_time(t[inside], out[inside], target, target * BAND_PCT / 100, start)
        lines.append(_figure("settle_us", settle * 1e6))
    except waveform.WaveformError as error:
        lines.append(f"# not settled into {BAND_PCT} % before the disable, {error}")

    # the restart must begin below 0.5 V
    restart = float(waveform.mean_and_ripple(t, out, rises[-1] - 1e-9, rises[-1])[0])
    lines.append(_figure("restart_vout_v", restart))
    if restart >= RESTART_LIMIT:
        raise pumpbench.BenchError(f"VOUT is {restart:.3f} V at the restart, not below {RESTART_LIMIT} V")

    # lowest stage-1 node while regulating, stress over the whole run
    lowest, node = pumpbench.lowest_stage1(raw, end - SETTLED_WINDOW, end)
    lines += [_figure("n1_min_v", lowest), f"# n1_min_v at node {node}"]
    lines += pumpbench.stress_lines(raw, devices, stage_nodes=False)

    # hv stress from each disable with VOUT charged to a microsecond after its re-enable
    if charged:
        cases = [(name, falls[index], rises[index + 1]) for index, name in enumerate(charged)]
        lines += pumpbench.reenable_lines(raw, devices, cases, REENABLE_SPAN)

    # well forward bias once the supply is up
    # Below a threshold of supply no channel conducts, so the wells follow the
    # supply ramp only through their own junctions.
    lines += pumpbench.forward_lines(raw, devices, RAMP_END, t[-1], "well_fwd_v")
    return lines


def main():
    print("\n".join(figure_lines()))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
