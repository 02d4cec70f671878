"""Trim search tests"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import trim_search as trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
SYNTHETIC_LOG = CASES / "trim_synthetic.log"
NOMINAL_HEADER = CASES / "trim_header_nominal.sp"

# The synthetic die in trim_synthetic.log: ideal range-0 ratios, comparator offset
# edge at +3.7 mV, untrimmed threshold 1.9935 V, trimmed threshold 1.9738 V.
SYNTHETIC_OFFSET = 0.0037
SYNTHETIC_UNTRIMMED = 1.9935
SYNTHETIC_TRIMMED = 1.9738


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


def ideal_ratios(range_sel, scale=1.0):
    value, offset = trim.RANGES[range_sel]
    return {code: scale * 0.6 / (value * (1 - offset + code / 100)) for code in trim.CODES}


def synthetic_text():
    return SYNTHETIC_LOG.read_text()


def parse(text):
    return trim.parse_output(text, 0, 0.6, 1.2, 1.2)


class CodeChoice(unittest.TestCase):
    def test_ideal_ratios_without_offset_give_code_zero(self):
        for range_sel in (0, 1):
            code = trim.choose_code(ideal_ratios(range_sel), 0.6, 0.0, trim.target_threshold(range_sel))
            note(f"range {range_sel}, no offset: code {code}")
            self.assertEqual(code, 0)

    def test_ratio_two_percent_high_needs_code_plus_two(self):
        # Every ratio 2 % high puts every threshold 2 % low, so two codes up restore it.
        code = trim.choose_code(ideal_ratios(1, 1.02), 0.6, 0.0, trim.target_threshold(1))
        note(f"ratios 2 % high: code {code}")
        self.assertEqual(code, 2)

    def test_offset_sign(self):
        # +6.1 mV raises every threshold by about 1 %, so the code must step down, never up.
        up = trim.choose_code(ideal_ratios(0), 0.6, +0.0061, trim.target_threshold(0))
        down = trim.choose_code(ideal_ratios(0), 0.6, -0.0061, trim.target_threshold(0))
        note(f"offset +6.1 mV: code {up}, offset -6.1 mV: code {down}")
        self.assertEqual(up, -1)
        self.assertEqual(down, 1)

    def test_large_offset_scales_the_code(self):
        # +30 mV is 5 % of VREF; a factor of 2 either way in the arithmetic gives -8 or -2.
        code = trim.choose_code(ideal_ratios(0), 0.6, 0.030, trim.target_threshold(0))
        note(f"offset +30 mV: code {code}")
        self.assertEqual(code, -5)

    def test_order_of_the_ratio_table_does_not_matter(self):
        ratios = ideal_ratios(0, 1.013)
        forward = dict(sorted(ratios.items()))
        backward = dict(sorted(ratios.items(), reverse=True))
        first = trim.choose_code(forward, 0.6, 0.0, trim.target_threshold(0))
        second = trim.choose_code(backward, 0.6, 0.0, trim.target_threshold(0))
        note(f"table in both orders: codes {first} and {second}")
        self.assertEqual(first, second)
        self.assertEqual(first, 1)

    def test_nearest_beats_a_farther_code_in_both_orders(self):
        # Code +3 lands 1 mV above the target and code -3 lands 2 mV below it.
        target = trim.target_threshold(0)
        ratios = ideal_ratios(0)
        ratios[0] = 0.6 / (target + 0.05)
        ratios[3] = 0.6 / (target + 0.001)
        ratios[-3] = 0.6 / (target - 0.002)
        for table in (dict(sorted(ratios.items())), dict(sorted(ratios.items(), reverse=True))):
            self.assertEqual(trim.choose_code(table, 0.6, 0.0, target), 3)

    def test_missing_ratio_raises(self):
        ratios = ideal_ratios(0)
        del ratios[5]
        with self.assertRaises(ValueError):
            trim.choose_code(ratios, 0.6, 0.0, trim.target_threshold(0))

    def test_code_patterns(self):
        self.assertEqual(trim.pattern_of(-8), 8)
        self.assertEqual(trim.pattern_of(-1), 15)
        self.assertEqual(trim.pattern_of(7), 7)
        self.assertEqual([trim.code_of(trim.pattern_of(code)) for code in trim.CODES], list(trim.CODES))
        with self.assertRaises(ValueError):
            trim.pattern_of(8)

    def test_predicted_threshold(self):
        self.assertAlmostEqual(trim.predicted_threshold(0.6, 0.006, 0.3), 2.02, places=12)
        with self.assertRaises(ValueError):
            trim.predicted_threshold(0.6, 0.0, 0.0)

    def test_error_against_the_range_value(self):
        self.assertAlmostEqual(trim.error_pct(2.574, 1), 1.0, places=9)
        self.assertAlmostEqual(trim.error_pct(2.04, 0), 2.0, places=9)


class Search(unittest.TestCase):
    def test_edge_of_a_rising_step(self):
        edge = 0.3137
        result = trim.Bisection(0.0, 1.0, 20).run(lambda point: point > edge)
        note(f"edge {edge}, found {result:.7f}")
        self.assertAlmostEqual(result, edge, delta=1e-6)

    def test_edge_near_the_low_end(self):
        edge = -0.0391
        result = trim.Bisection(-0.04, 0.04, 12).run(lambda point: point > edge)
        note(f"edge {edge}, found {result:.7f}")
        self.assertAlmostEqual(result, edge, delta=0.08 / 2**12)

    def test_resolution_follows_the_step_count(self):
        edge = 2.61
        result = trim.Bisection(2.55, 2.65, 6).run(lambda point: point > edge)
        self.assertAlmostEqual(result, edge, delta=0.1 / 2**6)

    def test_edge_outside_raises(self):
        for edge in (-1.0, 2.0):
            with self.assertRaises(trim.TrimError):
                trim.Bisection(0.0, 1.0, 8).run(lambda point: point > edge)

    def test_falling_step_raises(self):
        with self.assertRaises(trim.TrimError):
            trim.Bisection(0.0, 1.0, 8).run(lambda point: point < 0.5)

    def test_empty_interval_raises(self):
        with self.assertRaises(ValueError):
            trim.Bisection(1.0, 1.0, 8)

    def test_replay_of_a_good_trace(self):
        trace = []
        search = trim.Bisection(0.0, 1.0, 10)

        def decide(point):
            trace.append((point, point > 0.7))
            return point > 0.7

        expected = search.run(decide)
        self.assertEqual(trim.replay(trace, 0.0, 1.0, 10, 1e-9), expected)

    def test_replay_rejects_a_wrong_point_and_a_short_trace(self):
        trace = []
        trim.Bisection(0.0, 1.0, 10).run(lambda point: trace.append((point, point > 0.7)) or point > 0.7)
        moved = list(trace)
        moved[4] = (moved[4][0] + 0.01, moved[4][1])
        with self.assertRaises(trim.TrimError):
            trim.replay(moved, 0.0, 1.0, 10, 1e-6)
        with self.assertRaises(trim.TrimError):
            trim.replay(trace[:9], 0.0, 1.0, 10, 1e-6)

    def test_replay_rejects_a_failed_end_check(self):
        trace = [(0.5, False), (0.75, False), (0.875, False), (1.0, False)]
        with self.assertRaises(trim.TrimError):
            trim.replay(trace, 0.0, 1.0, 3, 1e-9)


class Output(unittest.TestCase):
    def test_synthetic_log(self):
        code, offset, best, untrimmed, trimmed, ratios = parse(synthetic_text())
        note(f"code {code}, offset {offset * 1e3:.3f} mV, untrimmed {untrimmed:.5f} V, trimmed {trimmed:.5f} V")
        self.assertEqual(code, -1)
        self.assertAlmostEqual(offset, SYNTHETIC_OFFSET, delta=2 * trim.OFFSET_SPAN / 2**trim.OFFSET_STEPS)
        resolution = 2 * trim.THRESHOLD_SPAN * 2.0 / 2**trim.THRESHOLD_STEPS
        self.assertAlmostEqual(untrimmed, SYNTHETIC_UNTRIMMED, delta=resolution)
        self.assertAlmostEqual(trimmed, SYNTHETIC_TRIMMED, delta=resolution)
        self.assertAlmostEqual(best, (0.6 + offset) / ratios[-1], places=12)
        self.assertAlmostEqual(ratios[0], 0.6 / 1.98, places=9)

    def assert_rejected(self, text, reason):
        with self.assertRaises(trim.TrimError) as caught:
            parse(text)
        note(f"{reason}: {caught.exception}")

    def test_missing_lines_raise(self):
        text = synthetic_text()
        for line, reason in (
            ("TRIM_DONE", "no end marker"),
            ("v(xdiv.tap0_3) = 5.823529411765e-01", "missing tap"),
            ("STEP untrimmed 1.99373 1.2 1.2", "missing trial"),
            ("CODE 15", "missing code"),
            ("v(vout) = 1.980000000000e+00", "missing output voltage"),
        ):
            self.assertIn(line, text)
            self.assert_rejected(text.replace(line, ""), reason)

    def test_garbled_numbers_raise(self):
        text = synthetic_text()
        for old, new, reason in (
            ("STEP offset 0.005 1.2 1.2", "STEP offset 0.005 1.2 1.x", "garbled decision"),
            ("STEP offset 0.005 1.2 1.2", "STEP offset 0.005 1.2 3.5", "decision beyond the supply"),
            ("STEP offset 0.005 1.2 1.2", "STEP offset 0.005 1.2", "one decision missing"),
            ("STEP trimmed 1.97674 1.2 1.2", "STEP trimmed 1.96674 1.2 1.2", "trial off the rule"),
            ("v(xdiv.tap0_5) = 5.711538461538e-01", "v(xdiv.tap0_5) = nan", "garbled tap"),
            ("v(xdiv.tap0_5) = 5.711538461538e-01", "v(xdiv.tap0_5) = 2.5", "tap above the output"),
            ("CODE 15", "CODE 1", "code disagrees with the arithmetic"),
            ("STEP offset 0.02 1.2 1.2", "STEP offset 0.02 7.73E-08 7.72E-08", "decisions out of order"),
        ):
            self.assertIn(old, text)
            self.assert_rejected(text.replace(old, new, 1), reason)

    def test_ngspice_complaints_raise(self):
        text = synthetic_text()
        for line in ("Error: no such vector v(dec)", " meas tran d1 find v(dec) at=4.375e-08 failed!", "doAnalyses: TRAN:  Timestep too small"):
            self.assert_rejected(text.replace("CODE 15", f"{line}\nCODE 15"), line)

    def test_recovered_gmin_stepping_is_accepted(self):
        text = synthetic_text() + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
        self.assertEqual(parse(text)[0], -1)

    def test_every_stepping_failure_then_transient_op_is_accepted(self):
        steps = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                 "Warning: source stepping failed\nNote: Transient op finished successfully\n")
        self.assertEqual(parse(synthetic_text() + steps)[0], -1)

    def test_empty_output_raises(self):
        self.assert_rejected("", "empty log")

    STOP = 'doAnalyses: TRAN:  Timestep too small; time = 3.83215e-08, timestep = 2.36875e-21: trouble with node "vdd"\ntran simulation(s) aborted\n'

    def test_stopped_transient_run_again_is_accepted(self):
        # One transient stopped short and its rerun, echoed by the script before the trial line.
        text = synthetic_text().replace("STEP offset 0.01 1.2 1.2", "RERUN offset 0.01\nSTEP offset 0.01 1.2 1.2") + self.STOP
        self.assertEqual(parse(text)[0], -1)

    def test_stop_without_a_rerun_raises(self):
        self.assert_rejected(synthetic_text() + self.STOP, "stop not run again")

    def test_rerun_that_stopped_too_raises(self):
        text = synthetic_text().replace("STEP offset 0.01 1.2 1.2", "RERUN offset 0.01\nSTEP offset 0.01 1.2 1.2") + self.STOP + self.STOP
        self.assert_rejected(text, "rerun stopped as well")

    def test_rerun_without_a_stop_raises(self):
        text = synthetic_text().replace("STEP offset 0.01 1.2 1.2", "RERUN offset 0.01\nSTEP offset 0.01 1.2 1.2")
        self.assert_rejected(text, "rerun with no stop")

    def test_stop_without_its_abort_line_raises(self):
        text = synthetic_text().replace("STEP offset 0.01 1.2 1.2", "RERUN offset 0.01\nSTEP offset 0.01 1.2 1.2") + self.STOP.splitlines()[0] + "\n"
        self.assert_rejected(text, "stop without its abort line")


class Settings(unittest.TestCase):
    def test_header_values(self):
        values = trim.read_header(NOMINAL_HEADER)
        self.assertEqual(values, {"temp": 27.0, "vdd": 1.2, "vref": 0.6})

    def test_header_without_temperature_needs_an_override(self):
        header = CASES / "trim_header_notemp.sp"
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaises(trim.TrimError):
                trim.run_trim(header, CASES / "trim_netlist_broken.sp", 0, workdir)

    def test_garbled_header_raises(self):
        with self.assertRaises(trim.TrimError):
            trim.read_header(CASES / "trim_header_garbled.sp")

    def test_missing_files_raise(self):
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaises(trim.TrimError):
                trim.run_trim(CASES / "trim_header_missing.sp", CASES / "trim_netlist_broken.sp", 0, workdir)
            with self.assertRaises(ValueError):
                trim.run_trim(NOMINAL_HEADER, CASES / "trim_netlist_broken.sp", 2, workdir)

    def test_wrong_kit_root_raises(self):
        saved = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/nonexistent/nokit"
        try:
            with self.assertRaises(trim.TrimError):
                trim.spiceinit_text()
        finally:
            if saved is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = saved

    def test_deck_holds_one_session(self):
        deck = trim.deck_text(NOMINAL_HEADER, CASES / "trim_netlist_broken.sp", 1, 0.6, (27.0, 1.2), (-20.0, 1.14))
        self.assertEqual(deck.count(".control"), 1)
        self.assertNotIn("reset", deck)
        self.assertIn("option temp=27.0", deck)
        self.assertIn("option temp=-20.0", deck)
        self.assertLess(deck.index("option temp=27.0"), deck.index("option temp=-20.0"))


@unittest.skipUnless(shutil.which("ngspice"), "ngspice not installed")
class NgspiceRuns(unittest.TestCase):
    """These tests call ngspice; each takes a second or two."""

    def run_step_search(self, edge, low, high, steps):
        # Run the control-script bisection on a behavioural step whose edge is known.
        deck = f"""* Step search
VVOUT x 0 dc 0
BDEC dec 0 V = v(x) > {edge} ? 1.2 : 0
RDEC dec 0 1k
.control
set num_threads=1
let lo = 0
let hi = 0
let mid = 0
let k = 0
let seen_lo = 0
let seen_hi = 0
let half = 0.6
save v(dec)
{trim.search_block('untrimmed', 'alter vvout dc = mid', low, high, steps)}
echo "TRIM_DONE"
.endc
.end
"""
        with tempfile.TemporaryDirectory() as workdir:
            path = Path(workdir) / "step.cir"
            path.write_text(deck)
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
        self.assertIn("TRIM_DONE", run.stdout)
        self.assertNotIn("RERUN", run.stdout)
        traces = trim.read_traces(run.stdout, {"untrimmed": 1.2})
        return trim.replay(traces["untrimmed"], low, high, steps, 1e-4)

    def test_script_bisection_finds_a_known_edge(self):
        note("calls ngspice")
        edge = 2.6187
        found = self.run_step_search(edge, 2.55, 2.65, 10)
        note(f"edge {edge} V, found {found:.5f} V")
        self.assertAlmostEqual(found, edge, delta=0.1 / 2**10)

    def test_script_bisection_reports_a_missed_edge(self):
        note("calls ngspice")
        with self.assertRaises(trim.TrimError):
            self.run_step_search(2.70, 2.55, 2.65, 4)

    def test_failing_netlist_raises(self):
        note("calls ngspice")
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaises(trim.TrimError) as caught:
                trim.run_trim(NOMINAL_HEADER, CASES / "trim_netlist_broken.sp", 0, workdir)
        note(f"broken netlist: {caught.exception}")


if __name__ == "__main__":
    unittest.main(verbosity=2)
