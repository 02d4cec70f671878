"""Model bench: parameters from block simulations, then the model from 0 V"""

import os
import resource
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from benches import steady  # noqa: E402
from tools import model_params  # noqa: E402
from tools.measure import _figure  # noqa: E402

T_ENABLE = 0.1e-6
T_STOP = 12e-6


def main():
    run = steady.run_settings()
    print(f"model bench: range {run.range_sel}, VDD {run.vdd:g} V", file=sys.stderr)

    # trim the die, then read ratio and offset at the corner
    print("model bench: trim search on divider and comparator", file=sys.stderr)
    trim = steady.trim_die(run)

    # packets of the pump core with its drivers at held output levels
    print(f"model bench: pump at {len(model_params.MODEL_LEVELS)} output levels", file=sys.stderr)
    packets = model_params.measure_packets(
        run.header, run.netlist, ROOT, os.path.join(run.folder, "blocks"), model_params.MODEL_LEVELS,
        run.vdd, run.vddd)
    params = model_params.parameters(packets, trim, run.vref)

    # model from 0 V with the controller
    print("model bench: model from 0 V in Icarus", file=sys.stderr)
    t, vout, _, _ = model_params.run_model(ROOT, run.folder, params, run.vdd, run.vref, run.range_sel,
                                           trim.code, 0.0, T_ENABLE, T_STOP)
    # A run that ends outside the band prints its length after enable, a lower bound
    # that fails the row, because the figure must still come out.
    lines = []
    if abs(vout[-1] - run.target) > model_params.SETTLE_BAND * run.target:
        settle = t[-1] - T_ENABLE
        lines.append(f"# never settled: the run ends at {vout[-1]:.4f} V, outside {run.target:g} V "
                     f"+- {model_params.SETTLE_BAND:.0%}; settle_us is the run length after enable")
    else:
        settle = model_params.settle_time(t, vout, run.target, T_ENABLE)

    lines = [_figure("settle_us", settle * 1e6), _figure("code", trim.code),
             _figure("model_threshold_v", model_params.model_threshold(params, trim.code, run.vref))] + lines
    lines += model_params.parameter_lines(params, packets, run.range_sel)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(_figure("cpu_s", usage.ru_utime + usage.ru_stime))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
