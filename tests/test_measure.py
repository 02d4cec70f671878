"""Command-line measurement tests"""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.rawfile import read_raw, write_raw  # noqa: E402
from tools.stress import device_stress, read_listing  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_CASES = ROOT / "build" / "tests" / "cases"  # written by tests/cases/raw_kit_generate.sh
US = 1e-6
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
EDGE = 1e-12


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


def measure(*arguments):
    run = subprocess.run([sys.executable, "-m", "tools.measure", *map(str, arguments)],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("# "):
            continue
        match = FIGURE.match(line)
        if not match:
            raise AssertionError(f"unexpected output line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return run, figures


def regulation_signals(current_sign=-1.0):
    # Limit cycles of 2 us start at each marker rise (1, 3, ... 19 us).
    # The output climbs 2.57 V to 2.67 V in 0.5 us and sinks back over 1.5 us.
    # The supply draws 50 uA while it climbs and 5 uA otherwise.
    rises = np.arange(1.0, 20.0, 2.0)
    out_t, out_v = [0.0], [2.57]
    mark_t, mark_v = [0.0], [0.0]
    amp_t, amp_v = [0.0], [5.0]
    for rise in rises:
        out_t += [rise, rise + 0.5]
        out_v += [2.57, 2.67]
        mark_t += [rise, rise + EDGE, rise + 0.2, rise + 0.2 + EDGE]
        mark_v += [0.0, 1.2, 1.2, 0.0]
        amp_t += [rise, rise + EDGE, rise + 0.5, rise + 0.5 + EDGE]
        amp_v += [5.0, 50.0, 50.0, 5.0]
    out_t.append(21.0)
    out_v.append(2.57)

    generator = np.random.default_rng(21)
    grid = np.cumsum(generator.uniform(0.1, 10.0, 3000))
    time = np.union1d(21.0 * grid / grid[-1], out_t + mark_t + amp_t)
    time = time[(time >= 0.0) & (time <= 21.0)]
    return time * US, {
        "v(x1.vout)": np.interp(time, out_t, out_v),
        "v(x1.decide)": np.interp(time, mark_t, mark_v),
        "v(vdda)": np.full(time.size, 1.2),
        "i(vdda)": current_sign * 1e-6 * np.interp(time, amp_t, amp_v),
    }


def write_signals(path, time, signals):
    names = list(signals)
    types = ["current" if name.startswith("i(") else "voltage" for name in names]
    write_raw(path, ["time"] + names, ["time"] + types, np.column_stack([time] + list(signals.values())))


class CommandCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def assertFails(self, *arguments):
        run, figures = measure(*arguments)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(figures, {})
        self.assertTrue(run.stderr.strip())
        note(f"{arguments[0]} refused: {run.stderr.strip().splitlines()[-1]}".replace(self.folder.name + os.sep, ""))
        return run


class Stress(CommandCase):
    def test_kit_case(self):
        raw, listing = KIT_CASES / "raw_kit_bin.raw", KIT_CASES / "listing_kit.txt"
        run, figures = measure("stress", "--raw", raw, "--listing", listing, "--min-nodes", "y,x1.x2.out")
        self.assertEqual(run.returncode, 0, run.stderr)
        note(run.stdout.strip().replace("\n", "\n     "))
        self.assertEqual(sorted(figures), ["body_fwd_max_v", "hv_max_v", "lv_max_v", "n1_min_v", "well_fwd_max_v"])

        expected = device_stress(read_raw(raw), read_listing(listing), min_nodes=["y", "x1.x2.out"])
        for key, printed in (("lv_max_v", "lv_max_v"), ("hv_max_v", "hv_max_v"),
                             ("well_fwd_max_v", "well_fwd_max_v"), ("body_fwd_max_v", "body_fwd_max_v"),
                             ("node_min_v", "n1_min_v")):
            self.assertAlmostEqual(figures[printed], expected[key].value, delta=1e-5 * abs(expected[key].value))
        self.assertAlmostEqual(figures["well_fwd_max_v"], 0.2, places=5)
        self.assertIn("# well_fwd_max_v at x1.x2.xh (hv pmos)", run.stdout)
        self.assertIn("t = 8e-09 s", run.stdout)

    def test_window_and_no_min_nodes(self):
        run, figures = measure("stress", "--raw", KIT_CASES / "raw_kit_ascii.raw",
                               "--listing", KIT_CASES / "listing_kit.txt", "--t0", "2e-9", "--t1", "7.5e-9")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertNotIn("n1_min_v", figures)
        self.assertAlmostEqual(figures["well_fwd_max_v"], 0.1, places=5)

    def test_failures(self):
        raw, listing = KIT_CASES / "raw_kit_bin.raw", KIT_CASES / "listing_kit.txt"
        self.assertFails("stress", "--raw", raw, "--listing", CASES / "listing_pair.txt")
        self.assertFails("stress", "--raw", raw, "--listing", CASES / "listing_three_nodes.txt")
        self.assertFails("stress", "--raw", raw, "--listing", CASES / "listing_no_mos.txt")
        self.assertFails("stress", "--raw", raw, "--listing", listing, "--min-nodes", "y,nothere")
        self.assertFails("stress", "--raw", raw, "--listing", listing, "--t0", "5e-9", "--t1", "1")
        self.assertFails("stress", "--raw", self.path("absent.raw"), "--listing", listing)

        cut = self.path("cut.raw")
        with open(cut, "wb") as handle:
            handle.write((KIT_CASES / "raw_kit_bin.raw").read_bytes()[:-500])
        self.assertFails("stress", "--raw", cut, "--listing", listing)


class Regulation(CommandCase):
    def setUp(self):
        super().setUp()
        self.raw = self.path("regulation.raw")
        write_signals(self.raw, *regulation_signals())
        self.common = ["regulation", "--raw", self.raw, "--out", "x1.vout", "--marker", "x1.decide",
                       "--target", "2.6", "--t0", 4 * US, "--t1", 18 * US]

    def test_known_cycles(self):
        run, figures = measure(*self.common, "--supply-v", "vdda", "--supply-i", "vdda")
        self.assertEqual(run.returncode, 0, run.stderr)
        note(run.stdout.strip().replace("\n", "\n     "))
        self.assertAlmostEqual(figures["mean_v"], 2.62, places=5)
        self.assertAlmostEqual(figures["error_pct"], 0.02 / 2.6 * 100, places=3)
        self.assertAlmostEqual(figures["ripple_mv"], 100.0, places=3)
        self.assertEqual(figures["cycles"], 6)
        self.assertAlmostEqual(figures["window_us"], 12.0, places=4)
        self.assertAlmostEqual(figures["power_uw"], 1.2 * (50 * 0.25 + 5 * 0.75), places=3)

    def test_without_supply(self):
        run, figures = measure(*self.common)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertNotIn("power_uw", figures)
        self.assertEqual(figures["cycles"], 6)

    def test_target_below_mean(self):
        common = list(self.common)
        common[common.index("--target") + 1] = "2.7"
        run, figures = measure(*common)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(figures["error_pct"], 0.08 / 2.7 * 100, places=3)

    def test_reversed_supply_fails(self):
        path = self.path("reversed.raw")
        write_signals(path, *regulation_signals(current_sign=1.0))
        common = list(self.common)
        common[common.index("--raw") + 1] = path
        run = self.assertFails(*common, "--supply-v", "vdda", "--supply-i", "vdda")
        self.assertIn("orientation", run.stderr)

    def test_failures(self):
        self.assertFails(*self.common, "--supply-v", "vdda", "--supply-i", "vnothere")
        self.assertFails(*self.common, "--supply-v", "vdda")
        common = list(self.common)
        common[common.index("--t1") + 1] = 4.5 * US
        self.assertFails(*common)
        common[common.index("--t1") + 1] = 30 * US
        self.assertFails(*common)
        common = list(self.common)
        common[common.index("--marker") + 1] = "vdda"
        self.assertFails(*common)
        common[common.index("--marker") + 1] = "x1.nothere"
        self.assertFails(*common)
        common = list(self.common)
        common[common.index("--target") + 1] = "0"
        self.assertFails(*common)


class Settling(CommandCase):
    def setUp(self):
        super().setUp()
        tau = 1.5
        generator = np.random.default_rng(31)
        time = np.union1d(np.cumsum(generator.uniform(0.1, 10.0, 5000)), [1.0])
        time = np.union1d([0.0], 40.0 * time / time[-1])
        out = np.where(time < 1.0, 0.0, 2.6 * (1 - np.exp(-(time - 1.0) / tau)))
        self.raw = self.path("settle.raw")
        write_signals(self.raw, time * US, {"v(vout)": out})
        self.expected = tau * np.log(1 / 0.03)

    def test_exponential(self):
        run, figures = measure("settling", "--raw", self.raw, "--out", "vout", "--target", "2.6",
                               "--band-pct", "3", "--t-start", 1 * US)
        self.assertEqual(run.returncode, 0, run.stderr)
        note(f"settle_us = {figures['settle_us']:.5f}, expected {self.expected:.5f}")
        self.assertAlmostEqual(figures["settle_us"], self.expected, delta=0.002 * self.expected)

    def test_never_settles(self):
        self.assertFails("settling", "--raw", self.raw, "--out", "vout", "--target", "2.0",
                         "--band-pct", "3", "--t-start", 1 * US)
        self.assertFails("settling", "--raw", self.raw, "--out", "vout", "--target", "2.6",
                         "--band-pct", "3", "--t-start", 50 * US)
        self.assertFails("settling", "--raw", self.raw, "--out", "vnothere", "--target", "2.6",
                         "--band-pct", "3", "--t-start", 1 * US)


if __name__ == "__main__":
    unittest.main()
