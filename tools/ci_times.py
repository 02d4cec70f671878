"""CPU time of each sign-off bench"""

import argparse
import os
import re
import sys

CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.MULTILINE)
LOGS = ("run.log", "command.log")


class TimeError(ValueError):
    pass


class NoTimeError(TimeError):
    pass


def run_cpu(folder):
    """CPU seconds of one run folder, from the cpu_s figure that every bench prints."""
    values = []
    found_log = False
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        found_log = True
        with open(path, errors="replace") as handle:
            text = handle.read()
        values += CPU.findall(text)
    if not found_log:
        raise TimeError(f"{folder}: no run log")
    if not values:
        raise NoTimeError(f"{folder}: no CPU time printed")
    try:
        seconds = [float(value) for value in values]
    except ValueError:
        raise TimeError(f"{folder}: garbled CPU time {values}") from None
    return max(seconds)


def bench_times(spec_folder):
    """Total CPU seconds and run count of every bench under a sign-off spec folder."""
    if not os.path.isdir(spec_folder):
        raise TimeError(f"{spec_folder} is not a folder")
    totals = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [os.path.join(bench_folder, run) for run in sorted(os.listdir(bench_folder))
                if os.path.isdir(os.path.join(bench_folder, run))]
        if not runs:
            raise TimeError(f"{bench_folder} holds no run")
        totals[bench] = (sum(run_cpu(run) for run in runs), len(runs))
    if not totals:
        raise TimeError(f"{spec_folder} holds no bench")
    return totals


def fault_times(faults_folder):
    """CPU seconds, timed runs and untimed runs of each planted fault's reruns.

    A fault's rows are rerun in its own folder, at any depth. A run folder there
    without a CPU time (a layout fault caught by LVS, say) is counted apart,
    because not every check of a fault is a bench.
    """
    if not os.path.isdir(faults_folder):
        raise TimeError(f"{faults_folder} is not a folder")
    totals = {}
    for fault in sorted(os.listdir(faults_folder)):
        top = os.path.join(faults_folder, fault)
        if not os.path.isdir(top):
            continue
        seconds, timed, untimed = 0.0, 0, 0
        for folder, _, files in os.walk(top):
            if not any(name in files for name in LOGS):
                continue
            try:
                seconds += run_cpu(folder)
                timed += 1
            except NoTimeError:
                untimed += 1
        totals[fault] = (seconds, timed, untimed)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU time of each bench of sign-off runs.")
    parser.add_argument("spec_folders", nargs="+", help="build/signoff/NAME/spec folders")
    parser.add_argument("--faults", action="append", default=[], help="build/signoff/NAME/faults folders")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for folder in args.spec_folders:
            for bench, (seconds, runs) in bench_times(folder).items():
                print(f"{folder}: {bench}: {seconds:.0f} CPU s over {runs} runs")
                grand += seconds
        for folder in args.faults:
            for fault, (seconds, timed, untimed) in fault_times(folder).items():
                print(f"{folder}: {fault}: {seconds:.0f} CPU s over {timed} bench runs"
                      + (f", {untimed} runs without a CPU time" if untimed else ""))
                grand += seconds
    except TimeError as problem:
        print(f"ci_times: {problem}", file=sys.stderr)
        return 1
    print(f"total: {grand:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
