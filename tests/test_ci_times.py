"""Tests of the bench CPU time report"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import ci_times  # noqa: E402


def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


class BenchTimesTest(unittest.TestCase):
    def test_known_totals(self):
        print("bench CPU totals from deck and command runs")
        with tempfile.TemporaryDirectory() as spec:
            write(os.path.join(spec, "startup", "tt"), "run.log", "x = 1\ncpu_s = 120.5\n")
            write(os.path.join(spec, "startup", "ss"), "run.log", "Total elapsed time (seconds) = 99.0\ncpu_s = 80.0\n")
            write(os.path.join(spec, "trim", "tt_1"), "command.log", "code = 2\ncpu_s = 30.25\n")
            totals = ci_times.bench_times(spec)
        self.assertEqual(totals["startup"], (200.5, 2))
        self.assertEqual(totals["trim"], (30.25, 1))

    def test_missing_time_fails(self):
        print("a run without a CPU time fails")
        with tempfile.TemporaryDirectory() as spec:
            write(os.path.join(spec, "steady", "tt"), "command.log", "error_pct = 1\n")
            with self.assertRaises(ci_times.TimeError):
                ci_times.bench_times(spec)
            self.assertEqual(ci_times.main([spec]), 1)

    def test_garbled_and_absent(self):
        with tempfile.TemporaryDirectory() as spec:
            write(os.path.join(spec, "steady", "tt"), "command.log", "cpu_s = lots\n")
            with self.assertRaises(ci_times.TimeError):
                ci_times.bench_times(spec)
            with self.assertRaises(ci_times.TimeError):
                ci_times.bench_times(os.path.join(spec, "nothing"))
            os.makedirs(os.path.join(spec, "empty"))
            with self.assertRaises(ci_times.TimeError):
                ci_times.run_cpu(os.path.join(spec, "empty"))


class FaultTimesTest(unittest.TestCase):
    def test_reruns_at_any_depth(self):
        print("fault reruns summed at any depth, untimed runs counted apart")
        with tempfile.TemporaryDirectory() as faults:
            write(os.path.join(faults, "small_cap", "spec", "model", "tt_1"), "command.log", "cpu_s = 150.0\n")
            write(os.path.join(faults, "small_cap", "spec", "model", "ss_1"), "command.log", "cpu_s = 250.0\n")
            write(os.path.join(faults, "plate_short", "lvs"), "run.log", "netgen done\n")
            totals = ci_times.fault_times(faults)
        self.assertEqual(totals["small_cap"], (400.0, 2, 0))
        self.assertEqual(totals["plate_short"], (0.0, 0, 1))

    def test_garbled_fault_time_fails(self):
        with tempfile.TemporaryDirectory() as faults:
            write(os.path.join(faults, "swap", "spec", "openloop", "tt"), "run.log", "cpu_s = ??\n")
            with self.assertRaises(ci_times.TimeError):
                ci_times.fault_times(faults)
            with self.assertRaises(ci_times.TimeError):
                ci_times.fault_times(os.path.join(faults, "none"))


if __name__ == "__main__":
    unittest.main()
