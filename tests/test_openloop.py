"""Tests of the open-loop bench decks, presets and figures"""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import openloop  # noqa: E402
from tools.openloop import OpenLoopError, Preset  # noqa: E402

TABLE = {
    "tt": Preset(1.14, 3.1, 2.91, "run A"),
    "ss_cold": Preset(1.14, 3.0, 2.78, "run B"),
}

TEMPLATE = """Open-loop test deck
.include $ROOT/circuit/phase_driver.sp
.include $ROOT/circuit/pump_core_loads.sp
.ic v(vout)={vout_preset} v(vwell)={vwell_preset}
.control
meas tran vout_v avg v(vout) from=0.95u to=1.2u
meas tran vout_early_v avg v(vout) from=0.7u to=0.95u
.endc
.end
"""

LOG = """Circuit: Open-loop test deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 12000
cpu_s = 14.90
vout_v              =  2.987733e+00 from=  9.500000e-07 to=  1.200000e-06
vout_ripple_v       =  6.678400e-03 from=  9.500000e-07 to=  1.200000e-06
vout_early_v        =  2.991600e+00 from=  7.000000e-07 to=  9.500000e-07
edge_ns             =  2.500000e-01 targ=  5.250000e-08 trig=  5.225000e-08
Note: Simulation executed from .control section
"""


class PresetTest(unittest.TestCase):
    def test_known_corner(self):
        print("preset of a corner in the table")
        self.assertEqual(openloop.preset_for(TABLE, "ss_cold", 1.14).vout, 3.0)
        self.assertEqual(openloop.preset_for(TABLE, "tt", "1.14").run, "run A")

    def test_missing_corner(self):
        print("a corner that the table lacks fails")
        for corner in ("ff_hot", "", None, "TT"):
            with self.assertRaises(OpenLoopError):
                openloop.preset_for(TABLE, corner, 1.14)

    def test_other_supply(self):
        with self.assertRaises(OpenLoopError):
            openloop.preset_for(TABLE, "tt", 1.2)
        with self.assertRaises(ValueError):
            openloop.preset_for(TABLE, "tt", "one")


class DeckTest(unittest.TestCase):
    def test_text(self):
        print("deck with the header, netlist and preset after its title")
        text = openloop.deck_text(TEMPLATE, "/run/header.spice", "/run/cells.spice",
                                  ".subckt pump_core a b\n.ends\n", "/project", {"vout_preset": 2.95, "vwell_preset": 3})
        lines = text.splitlines()
        self.assertEqual(lines[0], "Open-loop test deck")
        self.assertEqual(lines[1], ".include /run/header.spice")
        self.assertEqual(lines[2], ".include /run/cells.spice")
        self.assertEqual(lines[3], ".param vout_preset=2.95 vwell_preset=3")
        self.assertIn(".include /project/circuit/phase_driver.sp", lines)
        self.assertNotIn("$ROOT", text)

    def test_drops_supplied_cell(self):
        print("a cell in the netlist is not included again")
        text = openloop.deck_text(TEMPLATE, "h", "n", "* cells\n.SUBCKT phase_driver a b\n.ends\n", "/project", {})
        self.assertNotIn("circuit/phase_driver.sp", text)
        self.assertIn(".include /project/circuit/pump_core_loads.sp", text)

    def test_no_title(self):
        with self.assertRaises(OpenLoopError):
            openloop.deck_text("", "h", "n", "", "/project", {})
        with self.assertRaises(OpenLoopError):
            openloop.deck_text(".include x.sp\n.end\n", "h", "n", "", "/project", {})

    def test_windows(self):
        print("windows of the deck's last two means")
        last, earlier = openloop.deck_windows(TEMPLATE)
        self.assertAlmostEqual(last[0], 0.95e-6, delta=1e-15)
        self.assertAlmostEqual(last[1], 1.2e-6, delta=1e-15)
        self.assertAlmostEqual(earlier[0], 0.7e-6, delta=1e-15)

    def test_garbled_windows(self):
        for template in (TEMPLATE.replace("vout_early_v", "vout_first_v"),
                         TEMPLATE.replace("from=0.7u", "from=0.7x"),
                         TEMPLATE.replace("from=0.7u to=0.95u", "from=0.7u to=1.0u"),
                         TEMPLATE.replace("from=0.95u to=1.2u", "from=1.2u to=0.95u")):
            with self.assertRaises(OpenLoopError):
                openloop.deck_windows(template)


class FigureTest(unittest.TestCase):
    def test_log(self):
        print("figures of an ngspice log, in order")
        figures, failed = openloop.deck_figures(LOG)
        self.assertEqual(list(figures), ["cpu_s", "vout_v", "vout_ripple_v", "vout_early_v", "edge_ns"])
        self.assertEqual(figures["vout_v"][0], "2.987733e+00")
        self.assertAlmostEqual(figures["edge_ns"][1], 0.25)
        self.assertEqual(failed, [])

    def test_drift_sign(self):
        print("drift is the last window less the one before")
        figures, _ = openloop.deck_figures(LOG)
        self.assertAlmostEqual(openloop.drift_mv(figures), -3.867, places=3)
        swapped = LOG.replace("vout_v   ", "vout_x   ").replace("vout_early_v", "vout_v").replace("vout_x", "vout_early_v")
        figures, _ = openloop.deck_figures(swapped)
        self.assertAlmostEqual(openloop.drift_mv(figures), 3.867, places=3)

    def test_failed_measure(self):
        print("a failed measure is reported")
        log = LOG + " meas tran edge2_ns trig v(pl1a) val=0.6 rise=1 targ v(pl2a) val=0.6 rise=1 failed!\n"
        _, failed = openloop.deck_figures(log)
        self.assertEqual(failed, ["edge2_ns"])

    def test_garbled(self):
        for log in (LOG.replace("2.987733e+00", "nan"), LOG.replace("2.987733e+00", "2.98.7"),
                    LOG + "vout_v = 2.5\n"):
            with self.assertRaises(OpenLoopError):
                openloop.deck_figures(log)

    def test_missing_window(self):
        figures, _ = openloop.deck_figures(LOG.replace("vout_early_v", "vout_other_v"))
        with self.assertRaises(OpenLoopError):
            openloop.drift_mv(figures)
        figures, _ = openloop.deck_figures("")
        with self.assertRaises(OpenLoopError):
            openloop.drift_mv(figures)


class SettledTest(unittest.TestCase):
    WINDOWS = ((0.95e-6, 1.2e-6), (0.7e-6, 0.95e-6))

    def means(self, settled, distance, t_start=0.58e-6, tau=0.6e-6):
        # Integrate the exponential numerically over each window.
        result = []
        for start, end in self.WINDOWS:
            steps = 20000
            times = [start + (end - start) * (k + 0.5) / steps for k in range(steps)]
            result.append(sum(settled + distance * math.exp(-(t - t_start) / tau) for t in times) / steps)
        return result

    def test_known_exponential(self):
        print("settled value of an exponential from two windows")
        for distance in (-0.05, 0.03):
            last, earlier = self.means(2.9, distance)
            settled, found = openloop.settled_estimate(last, earlier, self.WINDOWS, 0.58e-6, 0.6e-6)
            self.assertAlmostEqual(settled, 2.9, delta=1e-6)
            self.assertAlmostEqual(found, distance, delta=1e-5)

    def test_settled_output(self):
        settled, distance = openloop.settled_estimate(2.9, 2.9, self.WINDOWS, 0.58e-6, 0.6e-6)
        self.assertAlmostEqual(settled, 2.9, places=12)
        self.assertAlmostEqual(distance, 0.0, places=12)

    def test_rejects(self):
        with self.assertRaises(OpenLoopError):
            openloop.settled_estimate(2.9, 2.8, self.WINDOWS, 0.58e-6, 0.0)
        with self.assertRaises(OpenLoopError):
            openloop.spice_number("1.2q")


class PresetRowsTest(unittest.TestCase):
    TEXT = LOG + ("vwell_v = 2.9\nvout_drift_mv = 3.867\nsupply_v = 1.14\n# corner = tt\n"
                  "vout_settled_v = 2.9801\nvout_next_start_v = 2.9512\n")

    def write(self, folder, corner, text):
        os.makedirs(os.path.join(folder, corner))
        with open(os.path.join(folder, corner, "command.log"), "w") as handle:
            handle.write(text)

    def test_rows(self):
        print("preset rows from bench runs")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt_vdd_1.14", self.TEXT)
            out = io.StringIO()
            with redirect_stdout(out):
                status = openloop.main([folder, "--run", "run C"])
        self.assertEqual(status, 0)
        self.assertIn('"tt": Preset(1.14, 2.9512, 2.9000, "run C"),', out.getvalue())
        self.assertIn("settled 2.9801 V", out.getvalue())

    def test_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt", LOG)
            self.assertEqual(openloop.main([folder, "--run", "run C"]), 1)
            self.assertEqual(openloop.main([os.path.join(folder, "none"), "--run", "run C"]), 1)
            os.makedirs(os.path.join(folder, "empty", "ff_hot"))
            self.assertEqual(openloop.main([os.path.join(folder, "empty"), "--run", "run C"]), 1)
            self.write(os.path.join(folder, "nocorner"), "tt", self.TEXT.replace("# corner = tt\n", ""))
            self.assertEqual(openloop.main([os.path.join(folder, "nocorner"), "--run", "run C"]), 1)


if __name__ == "__main__":
    unittest.main()
