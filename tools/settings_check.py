"""Steady-state figures under the benches' simulator settings and under tight ones"""

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import steady  # noqa: E402
from tools import pumpbench  # noqa: E402
from tools.measure import _figure  # noqa: E402

BENCH_OPTIONS = ".option method=gear chgtol=1e-13 reltol=5e-4 abstol=1e-10 vntol=1e-5"
BENCH_TRAN = ".tran 0.1n {t_stop} 0 0.1n"
TIGHT_OPTIONS = ".option method=gear chgtol=1e-13 reltol=1e-4 abstol=1e-10 vntol=1e-5"
TIGHT_TRAN = ".tran 0.05n {t_stop} 0 0.05n"
BENCH_TRTOL = "set xtrtol=7\n"
LIMITS = {"mean_v": 2e-3, "ripple_mv": 5.0, "threshold_v": 2e-3}


def tightened(text):
    t_stop = f"{steady.T_STOP}"
    bench_tran = BENCH_TRAN.format(t_stop=t_stop)
    if BENCH_OPTIONS not in text or bench_tran not in text or BENCH_TRTOL not in text:
        raise pumpbench.BenchError("the steady deck no longer holds the settings that this check compares")
    text = text.replace(BENCH_OPTIONS, TIGHT_OPTIONS).replace(bench_tran, TIGHT_TRAN.format(t_stop=t_stop))
    return text.replace(BENCH_TRTOL, "")


def main():
    run = steady.run_settings()

    # choose the code once, as the steady bench does
    code = steady.trim_die(run).code
    text = steady.deck_text(run.header, run.netlist, run.range_sel, code, run.vdd, run.vddd, run.vref)

    # run the same deck twice
    results = {}
    for name, deck in (("bench", text), ("tight", tightened(text))):
        folder = os.path.join(run.folder, name)
        os.makedirs(folder, exist_ok=True)
        print(f"settings check: {name} settings", file=sys.stderr)
        steady.simulate(folder, deck)
        raw, _ = pumpbench.open_run(folder, "steady")
        results[name], _ = steady.regulation_figures(raw, run.vdd, run.target)

    # compare
    lines = [_figure("code", code)]
    for key, limit in LIMITS.items():
        moved = abs(results["bench"][key] - results["tight"][key])
        lines += [_figure(f"bench_{key}", results["bench"][key]), _figure(f"tight_{key}", results["tight"][key]),
                  _figure(f"moved_{key}", moved), f"# {key} moved by {moved:.4g}, limit {limit:g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"settings_check: {error}", file=sys.stderr)
        sys.exit(1)
