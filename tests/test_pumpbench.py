"""Tests of the whole-circuit bench figures"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import pumpbench  # noqa: E402
from tools.rawfile import write_raw  # noqa: E402
from tools.stress import StressError, parse_listing  # noqa: E402

VDD = 1.2
PERIOD = 50e-9


def sawtooth(cycles, low, high, points_per_cycle=200):
    """Output that jumps from low to high at each cycle start and falls linearly back."""
    t = np.linspace(0, cycles * PERIOD, cycles * points_per_cycle + 1)
    phase = (t % PERIOD) / PERIOD
    out = high - (high - low) * phase
    marker = np.where(phase > 0.5, VDD, 0.0)
    return t, out, marker


def clocked_comparator(threshold, samples=400, step=5e-9):
    """A slow output ramp up and down, with decisions of an ideal comparator."""
    t = np.arange(0, samples * step, step / 20)
    out = threshold + 0.1 * np.sin(2 * np.pi * t / (samples * step / 3))
    clock = np.where((t % step) < step / 2, VDD, 0.0)
    decision = np.zeros_like(t)
    for edge in np.arange(0, t[-1], step):
        sampled = np.interp(edge, t, out)
        decision[(t > edge + 1e-9) & (t <= edge + step + 1e-9)] = VDD if sampled > threshold else 0.0
    return t, out, clock, decision


class RangeTest(unittest.TestCase):
    def test_values(self):
        print("range pin to volts")
        self.assertEqual(pumpbench.range_volts("0"), 2.0)
        self.assertEqual(pumpbench.range_volts("1"), 2.6)
        self.assertEqual(pumpbench.range_volts("1.0"), 2.6)
        self.assertEqual(pumpbench.range_select("0.0"), 0)

    def test_garbled(self):
        for text in (None, "", "2", "one", "0.5", "nan"):
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.range_volts(text)


class EnableTest(unittest.TestCase):
    def test_edges(self):
        print("enable edges")
        t = np.linspace(0, 10e-6, 10001)
        enable = np.where((t > 1e-6) & (t < 4e-6) | (t > 7e-6), VDD, 0.0)
        rises, falls = pumpbench.enable_edges(t, enable, VDD)
        self.assertEqual(len(rises), 2)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(rises[0], 1e-6, delta=2e-9)
        self.assertAlmostEqual(rises[1], 7e-6, delta=2e-9)
        self.assertAlmostEqual(falls[0], 4e-6, delta=2e-9)


def limit_cycles(lengths, lows, high=2.04, step=1e-9):
    """Output that droops from high to each low at 10 uA into 50 pF and is pumped back in 50 ns.

    The decision rises as each cycle's output passes high, and stays high until the
    output has drooped halfway. Returns time, output, decision and the rise times.
    """
    slope = 10e-6 / 50e-12
    t = np.arange(0, sum(lengths) + 0.5e-6, step)
    out = np.full_like(t, high)
    decision = np.zeros_like(t)
    start = 0.0
    rises = []
    for length, low in zip(lengths, lows):
        inside = (t >= start) & (t < start + length)
        droop = length - 50e-9
        local = t[inside] - start
        falling = high - (high - low) * local / droop
        rising = low + (high - low) * (local - droop) / 50e-9
        out[inside] = np.where(local < droop, falling, rising)
        decision[inside] = np.where(local < droop / 2, VDD, 0.0)
        rises.append(start)
        start += length
    out[t >= start] = high
    decision[t >= start] = VDD
    rises.append(start)
    return t, out, decision, rises


class RegulationTest(unittest.TestCase):
    def test_sawtooth(self):
        print("mean, error and ripple of a sawtooth")
        t, out, marker = sawtooth(40, 1.98, 2.04)
        edges = pumpbench.waveform.whole_cycles(t, marker, 0.6, 0.1e-6, 1.9e-6)
        figures = pumpbench.regulation(t, out, np.arange(edges.start, edges.end + 1e-9, PERIOD), 2.0)
        self.assertAlmostEqual(figures["mean_v"], 2.01, delta=5e-4)
        self.assertAlmostEqual(figures["error_pct"], 0.5, delta=0.025)
        self.assertAlmostEqual(figures["ripple_mv"], 60, delta=0.5)

    def test_error_sign(self):
        print("error is the distance to the target on either side")
        t, out, marker = sawtooth(40, 1.92, 1.96)
        below = pumpbench.steady_regulation(t, out, marker, VDD, 2.0, 0.0)
        self.assertAlmostEqual(below["error_pct"], 3.0, delta=0.02)
        t, out, marker = sawtooth(40, 2.04, 2.08)
        above = pumpbench.steady_regulation(t, out, marker, VDD, 2.0, 0.0)
        self.assertAlmostEqual(above["error_pct"], 3.0, delta=0.02)

    def test_steady_window_skips_burst(self):
        print("steady window opens after two cycles and reads the worst steady cycle")
        lengths = [0.55e-6, 0.45e-6] + [0.3e-6] * 9
        lows = [1.93, 1.95] + [1.98] * 4 + [1.975] + [1.98] * 4
        t, out, decision, rises = limit_cycles(lengths, lows)
        figures = pumpbench.steady_regulation(t, out, decision, VDD, 2.0, 0.0)
        print(f"  window {figures['start'] * 1e6:.3f} to {figures['end'] * 1e6:.3f} us, "
              f"ripple {figures['ripple_mv']:.2f} mV")
        self.assertAlmostEqual(figures["start"], rises[2], delta=2e-9)
        self.assertAlmostEqual(figures["end"], rises[-1], delta=2e-9)
        self.assertEqual(figures["cycles"], 9)
        self.assertAlmostEqual(figures["ripple_mv"], 65, delta=0.2)
        self.assertAlmostEqual(figures["worst_start"], rises[6], delta=2e-9)

        # Each cycle of equal length averages halfway between its low and 2.04 V.
        expected = np.mean([(2.04 + low) / 2 for low in lows[2:]])
        self.assertAlmostEqual(figures["mean_v"], expected, delta=5e-5)
        self.assertAlmostEqual(figures["error_pct"], (expected - 2.0) / 2.0 * 100, delta=1e-3)

    def test_worst_cycle_either_order(self):
        print("worst steady cycle, large one first and last")
        for lows in ([1.97, 1.98, 1.98, 1.98], [1.98, 1.98, 1.98, 1.97]):
            t, out, decision, _ = limit_cycles([0.3e-6] * 6, [1.9, 1.9] + lows)
            figures = pumpbench.steady_regulation(t, out, decision, VDD, 2.0, 0.0)
            self.assertAlmostEqual(figures["ripple_mv"], 70, delta=0.2)

    def test_no_cycles(self):
        t = np.linspace(0, 2e-6, 2001)
        with self.assertRaises(ValueError):
            pumpbench.steady_regulation(t, np.full_like(t, 2.0), np.zeros_like(t), VDD, 2.0, 0.1e-6)
        t, out, decision, _ = limit_cycles([0.3e-6] * 2, [1.98] * 2)
        with self.assertRaises(ValueError):
            pumpbench.steady_regulation(t, out, decision, VDD, 2.0, 0.0)

    def test_garbled_output(self):
        t, out, decision, _ = limit_cycles([0.3e-6] * 5, [1.98] * 5)
        out[500] = np.nan
        with self.assertRaises(ValueError):
            pumpbench.steady_regulation(t, out, decision, VDD, 2.0, 0.0)


class SettledTest(unittest.TestCase):
    def test_last_cycles(self):
        print("settled error over the last two cycles before the disable")
        t, out, decision, rises = limit_cycles([0.3e-6, 0.3e-6, 0.4e-6, 0.4e-6], [1.90, 1.90, 1.96, 1.96])
        figures = pumpbench.settled_figures(t, out, decision, VDD, 2.0, rises[-1] + 0.1e-6, 0.5e-6)
        self.assertEqual(figures["cycles"], 2)
        self.assertAlmostEqual(figures["start"], rises[2], delta=2e-9)
        self.assertAlmostEqual(figures["ripple_mv"], 80, delta=0.2)
        self.assertAlmostEqual(figures["mean_v"], 2.0, delta=0.0006)
        self.assertAlmostEqual(figures["error_pct"], 0.0, delta=0.03)

    def test_more_cycles_in_span(self):
        t, out, decision, rises = limit_cycles([0.2e-6] * 6, [1.98] * 6)
        figures = pumpbench.settled_figures(t, out, decision, VDD, 2.0, rises[-1], 0.5e-6)
        self.assertEqual(figures["cycles"], 2)
        figures = pumpbench.settled_figures(t, out, decision, VDD, 2.0, rises[-1], 0.65e-6)
        self.assertEqual(figures["cycles"], 3)

    def test_rising_output_gives_large_error(self):
        print("no limit cycle before the disable: plain window, large error")
        t = np.linspace(0, 4e-6, 4001)
        out = 2.0 * t / 4e-6
        figures = pumpbench.settled_figures(t, out, np.zeros_like(t), VDD, 2.0, 4e-6, 0.5e-6)
        self.assertEqual(figures["cycles"], 0)
        self.assertAlmostEqual(figures["mean_v"], 1.875, delta=1e-6)
        self.assertAlmostEqual(figures["error_pct"], 6.25, delta=1e-4)

    def test_one_cycle_fails(self):
        t, out, decision, rises = limit_cycles([0.3e-6, 0.3e-6], [1.98] * 2)
        with self.assertRaises(ValueError):
            pumpbench.settled_figures(t, out, decision, VDD, 2.0, rises[1] + 0.1e-6, 0.5e-6)


class ThresholdTest(unittest.TestCase):
    def test_known_threshold(self):
        print("comparator threshold from its decisions")
        t, out, clock, decision = clocked_comparator(1.98)
        low, high, middle = pumpbench.decision_threshold(t, out, clock, decision, VDD, 0, t[-1], delay=2e-9)
        self.assertLess(low, 1.98 + 5e-4)
        self.assertGreater(high, 1.98 - 5e-4)
        self.assertLess(high - low, 0.01)
        self.assertAlmostEqual(middle, 1.98, delta=0.002)

    def test_inverted_decision(self):
        print("an inverted decision shows as overlapping brackets")
        t, out, clock, decision = clocked_comparator(1.98)
        low, high, _ = pumpbench.decision_threshold(t, out, clock, VDD - decision, VDD, 0, t[-1], delay=2e-9)
        self.assertGreater(low, high)

    def test_stuck_decision(self):
        t, out, clock, decision = clocked_comparator(1.98)
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.decision_threshold(t, out, clock, np.zeros_like(t), VDD, 0, t[-1])

    def test_no_clock(self):
        t, out, clock, decision = clocked_comparator(1.98)
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.decision_threshold(t, out, np.zeros_like(t), decision, VDD, 0, t[-1])


class StressLinesTest(unittest.TestCase):
    LISTING = "\n".join([
        "\tlisting",
        "     1 : two-device circuit",
        "    10 : n.xa.nsg13_lv_nmos a_d a_g 0 0 xa:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07",
        "    11 : n.xb.nsg13_hv_pmos b_d b_g b_s b_b xb:sg13g2_hv_pmos_psp w= 1e-06 l= 4e-07",
        "    12 : n.xbp.xctl.xk.xn0.nsg13_lv_nmos k_d k_g 0 0 xk:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07",
    ])

    NAMES = ["time", "v(a_d)", "v(a_g)", "v(b_d)", "v(b_g)", "v(b_s)", "v(b_b)", "v(k_d)", "v(k_g)",
             "v(xbp.n1a)", "v(xbp.n1b)"]

    def write(self, folder, names, kit_drain=1.35):
        t = np.linspace(0, 1e-6, 101)
        columns = {"time": t, "v(a_d)": 1.0 + 0.2 * (t > 0.5e-6), "v(a_g)": np.full_like(t, 1.2),
                   "v(b_d)": np.full_like(t, 2.0), "v(b_g)": np.full_like(t, 0.5),
                   "v(b_s)": np.full_like(t, 3.0), "v(b_b)": 2.9 - 0.5 * (t < 0.2e-6),
                   "v(k_d)": np.full_like(t, kit_drain), "v(k_g)": np.full_like(t, 0.0),
                   "v(xbp.n1a)": np.full_like(t, 0.9), "v(xbp.n1b)": np.full_like(t, 0.7)}
        path = os.path.join(folder, "run.raw")
        write_raw(path, names, ["time"] + ["voltage"] * (len(names) - 1), np.column_stack([columns[n] for n in names]))
        return pumpbench.read_raw(path)

    def test_figures(self):
        print("stress lines of a two-device circuit")
        with tempfile.TemporaryDirectory() as folder:
            names = self.NAMES
            raw = self.write(folder, names)
            lines = pumpbench.stress_lines(raw, parse_listing(self.LISTING))
        figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        self.assertAlmostEqual(float(figures["lv_max_v"]), 1.35, places=6)
        self.assertAlmostEqual(float(figures["lv_own_max_v"]), 1.2, places=6)
        self.assertAlmostEqual(float(figures["lv_kit_max_v"]), 1.35, places=6)
        self.assertAlmostEqual(float(figures["hv_max_v"]), 2.5, places=6)
        self.assertAlmostEqual(float(figures["well_fwd_max_v"]), 0.6, places=6)
        self.assertAlmostEqual(float(figures["n1_min_v"]), 0.7, places=6)

    def test_own_blocks_above_kit(self):
        print("own lv stress above the kit cells'")
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, self.NAMES, kit_drain=1.1)
            lines = pumpbench.stress_lines(raw, parse_listing(self.LISTING))
        figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        self.assertAlmostEqual(float(figures["lv_max_v"]), 1.2, places=6)
        self.assertAlmostEqual(float(figures["lv_own_max_v"]), 1.2, places=6)
        self.assertAlmostEqual(float(figures["lv_kit_max_v"]), 1.1, places=6)
        self.assertIn("xbp.xctl", next(line for line in lines if line.startswith("# lv_kit_max_v")))

    def test_no_kit_cells(self):
        listing = "\n".join(self.LISTING.splitlines()[:-1])
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, self.NAMES)
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.stress_lines(raw, parse_listing(listing))

    def test_only_kit_cells(self):
        listing = "\n".join(self.LISTING.splitlines()[:2] + self.LISTING.splitlines()[-1:])
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, self.NAMES)
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.stress_lines(raw, parse_listing(listing))

    def test_forward_after_ramp(self):
        print("well forward bias after the supply ramp")
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, self.NAMES)
            late = pumpbench.forward_lines(raw, parse_listing(self.LISTING), 0.3e-6, 1e-6, "well_fwd_v")
            whole = pumpbench.forward_lines(raw, parse_listing(self.LISTING), 0.0, 1e-6, "well_fwd_v")
        self.assertEqual(late[0], "well_fwd_v = 0.1")
        self.assertEqual(whole[0], "well_fwd_v = 0.6")
        self.assertIn("xb", late[1])

    def test_without_stage_nodes(self):
        print("stress lines without the stage-1 minimum")
        with tempfile.TemporaryDirectory() as folder:
            names = self.NAMES[:-2]
            raw = self.write(folder, names)
            lines = pumpbench.stress_lines(raw, parse_listing(self.LISTING), stage_nodes=False)
        self.assertFalse(any(line.startswith("n1_min_v") for line in lines))

    def test_lowest_stage1(self):
        print("lowest stage-1 node in a window")
        with tempfile.TemporaryDirectory() as folder:
            names = self.NAMES
            raw = self.write(folder, names)
            self.assertEqual(pumpbench.lowest_stage1(raw, 0.2e-6, 0.8e-6), (0.7, "xbp.n1b"))
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.lowest_stage1(raw, 2e-6, 3e-6)

    def test_missing_stage_node(self):
        with tempfile.TemporaryDirectory() as folder:
            names = self.NAMES[:-1]
            raw = self.write(folder, names)
            with self.assertRaises(StressError):
                pumpbench.stress_lines(raw, parse_listing(self.LISTING))


def bump(t, centre, peak, width=10e-9):
    """A triangular excursion of the given peak at centre."""
    return np.maximum(0.0, peak * (1 - np.abs(t - centre) / width))


class ReenableLinesTest(unittest.TestCase):
    LISTING = "\n".join([
        "\tlisting",
        "     1 : one hv switch",
        "    11 : n.xb.nsg13_hv_pmos b_d b_g b_s b_b xb:sg13g2_hv_pmos_psp w= 1e-06 l= 4e-07",
    ])
    NAMES = ["time", "v(vout)", "v(b_d)", "v(b_g)", "v(b_s)", "v(b_b)"]
    # disables at 1 and 4 us, re-enables at 1.2 and 5 us, each read for 1 us after
    CASES = [("off_200ns", 1.0e-6, 1.2e-6), ("off_1us", 4.0e-6, 5.0e-6)]

    def write(self, folder, first, second, late=0.0, names=None):
        """Gate-to-body peaks of first and second inside the two windows, late just after the first."""
        t = np.linspace(0, 8e-6, 80001)
        body = 2.0 + bump(t, 1.9e-6, first - 2.0) + bump(t, 5.5e-6, second - 2.0) + bump(t, 2.25e-6, late)
        columns = {"time": t, "v(vout)": 2.6 - 0.1 * (t > 1.1e-6) - 0.4 * (t > 4.5e-6),
                   "v(b_d)": np.full_like(t, 1.0), "v(b_g)": np.zeros_like(t),
                   "v(b_s)": np.full_like(t, 1.0), "v(b_b)": body}
        names = names or self.NAMES
        path = os.path.join(folder, "run.raw")
        write_raw(path, names, ["time"] + ["voltage"] * (len(names) - 1), np.column_stack([columns[n] for n in names]))
        return pumpbench.read_raw(path)

    def figures(self, raw):
        lines = pumpbench.reenable_lines(raw, parse_listing(self.LISTING), self.CASES, 1e-6)
        return dict(line.split(" = ") for line in lines if not line.startswith("#")), lines

    def test_known_peaks_either_order(self):
        print("hv peak of each disable and the worse of the two, in both orders")
        for first, second, worse in ((3.1, 3.4, "off_1us"), (3.4, 3.1, "off_200ns")):
            with tempfile.TemporaryDirectory() as folder:
                figures, lines = self.figures(self.write(folder, first, second))
            self.assertAlmostEqual(float(figures["off_200ns_hv_max_v"]), first, places=4)
            self.assertAlmostEqual(float(figures["off_1us_hv_max_v"]), second, places=4)
            self.assertAlmostEqual(float(figures["reenable_hv_max_v"]), 3.4, places=4)
            self.assertIn(f"in the {worse} case", lines[-1])
            self.assertIn("g-b", lines[-1])

    def test_vout_at_reenable(self):
        print("VOUT at each re-enable")
        with tempfile.TemporaryDirectory() as folder:
            figures, _ = self.figures(self.write(folder, 3.1, 3.2))
        self.assertAlmostEqual(float(figures["off_200ns_vout_v"]), 2.5, places=6)
        self.assertAlmostEqual(float(figures["off_1us_vout_v"]), 2.1, places=6)

    def test_window_ends_a_span_after_the_reenable(self):
        print("a peak past the span after the re-enable is not read")
        with tempfile.TemporaryDirectory() as folder:
            figures, _ = self.figures(self.write(folder, 3.1, 3.2, late=1.5))
        self.assertAlmostEqual(float(figures["reenable_hv_max_v"]), 3.2, places=4)

    def test_reenable_before_disable_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, 3.1, 3.2)
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.reenable_lines(raw, parse_listing(self.LISTING), [("off", 2e-6, 1e-6)], 1e-6)
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.reenable_lines(raw, parse_listing(self.LISTING), [], 1e-6)

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, 3.1, 3.2, names=[name for name in self.NAMES if name != "v(vout)"])
            with self.assertRaises((KeyError, ValueError)):
                self.figures(raw)

    def test_window_past_the_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write(folder, 3.1, 3.2)
            with self.assertRaises(StressError):
                pumpbench.reenable_lines(raw, parse_listing(self.LISTING), [("off", 7e-6, 7.5e-6)], 1e-6)


class BlockDevicesTest(unittest.TestCase):
    LISTING = "\n".join([
        "\tlisting",
        "     1 : three blocks",
        "    10 : n.xdiv.xm1.nsg13_lv_nmos a b 0 0 xm1:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07",
        "    11 : n.xcmp.xm2.nsg13_lv_pmos c d e e xm2:sg13g2_lv_pmos_psp w= 1e-06 l= 1.3e-07",
        "    12 : n.xdiv.xm3.nsg13_hv_nmos f g 0 0 xm3:sg13g2_hv_nmos_psp w= 1e-06 l= 4.5e-07",
        "    13 : n.xclk.xn0.nsg13_lv_nmos h i 0 0 xn0:sg13g2_lv_nmos_psp w= 1e-06 l= 1.3e-07",
    ])

    def test_named_blocks(self):
        print("transistors of the named blocks only")
        devices = parse_listing(self.LISTING)
        names = [device.name for device in pumpbench.block_devices(devices, ("xdiv", "xcmp"))]
        self.assertEqual(sorted(names), ["n.xcmp.xm2.nsg13_lv_pmos", "n.xdiv.xm1.nsg13_lv_nmos",
                                         "n.xdiv.xm3.nsg13_hv_nmos"])

    def test_empty_block(self):
        devices = parse_listing(self.LISTING)
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.block_devices(devices, ("xdiv", "xdrv"))


def answered_clock(answers, delay=3e-9):
    """Clock edges every 20 ns from 5 ns, each answered delay later."""
    t = np.linspace(0, 20e-9 * len(answers) + 10e-9, 20001)
    clock = np.zeros_like(t)
    decision = np.zeros_like(t)
    for index, answer in enumerate(answers):
        edge = 5e-9 + 20e-9 * index
        clock[(t >= edge) & (t < edge + 10e-9)] = VDD
        decision[t >= edge + delay] = VDD if answer else 0.0
    return t, clock, decision


class ClockedDecisionsTest(unittest.TestCase):

    def test_answers_in_order(self):
        print("decisions after each clock edge, in order")
        for answers in ((True, False), (False, True)):
            t, clock, decision = answered_clock(answers)
            result = pumpbench.clocked_decisions(t, clock, decision, VDD / 2, 6.25e-9)
            self.assertEqual([high for _, high in result], list(answers))
            self.assertAlmostEqual(result[1][0], 25e-9, delta=0.01e-9)

    def test_late_answer(self):
        print("an answer later than the read is the old one")
        t, clock, decision = answered_clock((True, False), delay=8e-9)
        result = pumpbench.clocked_decisions(t, clock, decision, VDD / 2, 6.25e-9)
        self.assertEqual([high for _, high in result], [False, True])

    def test_record_too_short(self):
        t, clock, decision = answered_clock((True, False))
        inside = t < 28e-9
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.clocked_decisions(t[inside], clock[inside], decision[inside], VDD / 2, 6.25e-9)

    def test_no_clock(self):
        t, clock, decision = answered_clock((True, False))
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.clocked_decisions(t, np.zeros_like(t), decision, VDD / 2, 6.25e-9)


class DecisionDelaysTest(unittest.TestCase):
    def test_known_delays(self):
        print("delay from each clock edge to the decision")
        t, clock, decision = answered_clock((True, False, True), delay=3e-9)
        result = pumpbench.decision_delays(t, clock, decision, VDD / 2, 6.25e-9)
        self.assertEqual(len(result), 3)
        for _, delay in result:
            self.assertAlmostEqual(delay, 3e-9, delta=0.01e-9)

    def test_unchanged_decision(self):
        print("no delay where the decision holds")
        t, clock, decision = answered_clock((True, True, False), delay=2e-9)
        delays = [delay for _, delay in pumpbench.decision_delays(t, clock, decision, VDD / 2, 6.25e-9)]
        self.assertIsNone(delays[1])
        self.assertAlmostEqual(delays[2], 2e-9, delta=0.01e-9)

    def test_late_decision(self):
        print("a decision after the window has no delay")
        t, clock, decision = answered_clock((True, False), delay=7e-9)
        delays = [delay for _, delay in pumpbench.decision_delays(t, clock, decision, VDD / 2, 6.25e-9)]
        self.assertEqual(delays, [None, None])

    def test_short_record(self):
        t, clock, decision = answered_clock((True, False))
        inside = t < 28e-9
        with self.assertRaises(pumpbench.BenchError):
            pumpbench.decision_delays(t[inside], clock[inside], decision[inside], VDD / 2, 6.25e-9)


FAKE_NGSPICE = """#!/bin/sh
# Stand-in for ngspice in the rerun tests: {behaviour}
deck="$2"
{body}
"""
STOP_LINE = 'echo " Reference value :  1.2e-06doAnalyses: TRAN:  Timestep too small; time = 3.31548e-06, timestep = 1.25e-22: cause unrecorded."'
DECK = "title\n.tran 0.1n 5.45u 0 0.1n uic\n.end\n"


class RerunTest(unittest.TestCase):
    def test_step_cap_halved(self):
        text = pumpbench.rerun_text(DECK)
        self.assertIn(".tran 0.1n 5.45u 0 5e-11 uic", text)
        plain = pumpbench.rerun_text("t\n.tran 0.1n {t_stop} 0 0.3n\n")
        self.assertIn(".tran 0.1n {t_stop} 0 1.5e-10\n", plain)

    def test_deck_without_one_capped_tran_raises(self):
        for text in ("t\n.end\n", "t\n.tran 0.1n 4u\n", DECK + DECK, "t\n.tran 0.1n 4u 0 0.1x\n", "t\n.tran 0.1n 4u 0 -1n\n"):
            with self.assertRaises(pumpbench.BenchError):
                pumpbench.rerun_text(text)

    def test_stop_time(self):
        log = "a\n Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; time = 5.35373e-10, timestep = 1.25e-22: x\n"
        self.assertAlmostEqual(pumpbench.stop_time(log), 5.35373e-10, delta=1e-16)
        self.assertIsNone(pumpbench.stop_time("doAnalyses: TRAN: finished\n"))
        self.assertIsNone(pumpbench.stop_time(""))

    def run_with(self, body):
        """run_deck with a stand-in ngspice first on PATH; returns its result or error and the folder's files."""
        with tempfile.TemporaryDirectory() as folder:
            fake = os.path.join(folder, "bin")
            os.makedirs(fake)
            with open(os.path.join(fake, "ngspice"), "w") as handle:
                handle.write(FAKE_NGSPICE.format(behaviour="see the test", body=body))
            os.chmod(os.path.join(fake, "ngspice"), 0o755)
            saved = os.environ["PATH"]
            os.environ["PATH"] = fake + os.pathsep + saved
            try:
                result = pumpbench.run_deck(folder, "run", DECK)
            except pumpbench.BenchError as error:
                result = error
            finally:
                os.environ["PATH"] = saved
            files = {name: open(os.path.join(folder, name)).read() for name in os.listdir(folder)
                     if os.path.isfile(os.path.join(folder, name))}
        return result, files

    def test_clean_run_is_not_repeated(self):
        result, files = self.run_with("echo done; exit 0")
        self.assertEqual(result, 0)
        self.assertNotIn("run.stopped.log", files)

    def test_stopped_run_is_run_again_with_half_the_cap(self):
        # stops while the deck holds the 0.1 ns cap, runs through at 0.05 ns
        result, files = self.run_with(f'if grep -q " 0 0.1n" "$deck"; then {STOP_LINE}; exit 1; fi\necho done; exit 0')
        self.assertEqual(result, 1)
        self.assertIn("Timestep too small", files["run.stopped.log"])
        self.assertIn(" 0 0.1n uic", files["run.stopped.sp"])
        self.assertIn(" 0 5e-11 uic", files["run.sp"])
        self.assertIn("done", files["run.log"])

    def test_rerun_that_stops_again_raises(self):
        result, _ = self.run_with(f"{STOP_LINE}; exit 1")
        self.assertIsInstance(result, pumpbench.BenchError)

    def test_other_failure_is_not_repeated(self):
        result, files = self.run_with('echo "Error: no such vector"; exit 1')
        self.assertIsInstance(result, pumpbench.BenchError)
        self.assertNotIn("run.stopped.log", files)


if __name__ == "__main__":
    unittest.main()
