"""Tests of the model's parameter measurements and trace reading"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import model_params  # noqa: E402

VDD = 1.2
STEP = 0.05e-9
HALF = 25e-9


def pump_record(levels, packets, losses, skip_every=4, standing=0.0):
    """Plates, output and supply current of a pump with a known packet at each level.

    Each level is held for its slot of the schedule. Every 25 ns one C2 plate
    rises (A and B in turn), and the packet flows as a 10 ns square pulse 2 ns
    after the edge. The supply gives three packets plus the loss in the same
    pulse, and a standing current all the time. With skip_every = n, every n-th cycle
    has no edge.
    """
    schedule = model_params.level_schedule(levels)
    end = model_params.record_end(levels)
    t = np.arange(0, end + STEP / 2, STEP)
    plate_a = np.zeros_like(t)
    plate_b = np.zeros_like(t)
    output = np.zeros_like(t)
    supply = np.full_like(t, -standing)
    edge = 60e-9
    count = 0
    while edge + HALF < end:
        cycle = count // 2
        skipped = skip_every and cycle % skip_every == skip_every - 1
        if not skipped:
            level = next((i for i, (start, stop) in enumerate(schedule) if start <= edge < stop), len(levels) - 1)
            plate = plate_a if count % 2 == 0 else plate_b
            plate[(t >= edge) & (t < edge + HALF - 1e-9)] = VDD
            pulse = (t >= edge + 2e-9) & (t < edge + 12e-9)
            output[pulse] = packets[level] / 10e-9
            supply[pulse] -= (3 * packets[level] + losses) / 10e-9
        edge += HALF
        count += 1
    return t, plate_a, plate_b, output, supply


class TransferPacketTest(unittest.TestCase):
    levels = (0.5, 1.5, 2.5)
    packets = (3.0e-12, 2.0e-12, 1.0e-12)

    def test_packets_at_each_level(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 1.5e-12, standing=20e-6)
        result = model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        for measured, known in zip(result.charges, self.packets):
            self.assertAlmostEqual(measured / known, 1.0, delta=0.02)
        self.assertAlmostEqual(result.loss_charge / 1.5e-12, 1.0, delta=0.03)
        self.assertAlmostEqual(result.standing_current / 20e-6, 1.0, delta=0.03)

    def test_loss_and_standing_current_apart(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 0.5e-12, standing=40e-6)
        result = model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        self.assertAlmostEqual(result.loss_charge / 0.5e-12, 1.0, delta=0.05)
        self.assertAlmostEqual(result.standing_current / 40e-6, 1.0, delta=0.03)

    def test_without_a_skip_the_standing_current_is_unknown(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 1.5e-12, skip_every=0)
        with self.assertRaises(model_params.ModelError):
            model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)

    def test_plates_swapped_give_the_same(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 1.5e-12)
        one = model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        two = model_params.transfer_packets(t, b, a, out, sup, VDD, self.levels)
        np.testing.assert_allclose(one.charges, two.charges, rtol=1e-9)

    def test_rising_packets_stay_in_order(self):
        rising = tuple(reversed(self.packets))
        t, a, b, out, sup = pump_record(self.levels, rising, 0.0)
        result = model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        self.assertLess(result.charges[0], result.charges[1])
        self.assertLess(result.charges[1], result.charges[2])

    def test_skipped_cycles_give_packets_after_a_skip(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 1.0e-12)
        result = model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        self.assertTrue(any(np.isfinite(result.rest_charges)))
        for measured, rest, known in zip(result.charges, result.rest_charges, self.packets):
            self.assertAlmostEqual(measured / known, 1.0, delta=0.02)
            if np.isfinite(rest):
                self.assertAlmostEqual(rest / known, 1.0, delta=0.02)

    def test_too_few_transfers_fail(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 0.0)
        a[t > 150e-9] = 0.0
        b[t > 150e-9] = 0.0
        with self.assertRaises(model_params.ModelError):
            model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)

    def test_garbled_current_fails(self):
        t, a, b, out, sup = pump_record(self.levels, self.packets, 0.0)
        out[100] = np.nan
        with self.assertRaises(model_params.ModelError):
            model_params.transfer_packets(t, a, b, out, sup, VDD, self.levels)
        with self.assertRaises(model_params.ModelError):
            model_params.transfer_packets(t, a, b, out[:-5], sup, VDD, self.levels)


class OpenLoopTest(unittest.TestCase):
    def test_straight_line_gives_its_zero_and_resistance(self):
        levels = (1.0, 2.0, 3.0)
        charges = tuple((3.5 - level) / (40e6 * 10e3) for level in levels)
        open_loop, kept, resistances = model_params.open_loop_and_resistance(levels, charges)
        self.assertAlmostEqual(open_loop, 3.5, places=9)
        self.assertEqual(kept, levels)
        for resistance in resistances:
            self.assertAlmostEqual(resistance / 10e3, 1.0, places=9)

    def test_weak_low_level_gives_a_higher_resistance(self):
        levels = (0.5, 2.0, 3.0)
        charges = ((3.5 - 0.5) / (40e6 * 20e3), (3.5 - 2.0) / (40e6 * 10e3), (3.5 - 3.0) / (40e6 * 10e3))
        _, _, resistances = model_params.open_loop_and_resistance(levels, charges)
        self.assertAlmostEqual(resistances[0] / 20e3, 1.0, places=9)
        self.assertAlmostEqual(resistances[1] / 10e3, 1.0, places=9)

    def test_open_loop_inside_the_levels(self):
        levels = (1.0, 2.0, 3.0, 3.5)
        charges = tuple((3.2 - level) / (40e6 * 10e3) for level in levels)
        open_loop, kept, resistances = model_params.open_loop_and_resistance(levels, charges)
        self.assertAlmostEqual(open_loop, 3.2, places=9)
        self.assertEqual(kept, levels)
        for resistance in resistances:
            self.assertAlmostEqual(resistance / 10e3, 1.0, places=9)

    def test_level_at_the_open_loop_output_is_left_out(self):
        levels = (1.0, 2.0, 3.0)
        charges = (2e-12, 1e-12, 0.0)
        open_loop, kept, _ = model_params.open_loop_and_resistance(levels, charges)
        self.assertAlmostEqual(open_loop, 3.0, places=9)
        self.assertEqual(kept, (1.0, 2.0))

    def test_packet_above_the_open_loop_output_fails(self):
        levels = (0.4, 1.2, 1.8, 2.2, 2.6, 2.8)
        charges = (2.83e-12, 2.73e-12, 2.66e-12, 2.21e-12, -0.01e-12, 0.02e-12)
        with self.assertRaises(model_params.ModelError):
            model_params.open_loop_and_resistance(levels, charges)

    def test_levels_out_of_order_fail(self):
        with self.assertRaises(model_params.ModelError):
            model_params.open_loop_and_resistance((2.0, 1.0, 3.0), (2e-12, 3e-12, 1e-12))

    def test_packets_that_do_not_fall_fail(self):
        with self.assertRaises(model_params.ModelError):
            model_params.open_loop_and_resistance((1.0, 2.0, 3.0), (3e-12, 1e-12, 2e-12))
        with self.assertRaises(model_params.ModelError):
            model_params.open_loop_and_resistance((1.0, 2.0, 3.0), (-1e-12, -2e-12, -3e-12))


class DividerTest(unittest.TestCase):
    def test_trim_step_of_a_known_divider(self):
        ratios = {code: 0.25 / (1 + 0.01 * code) for code in range(-8, 8)}
        self.assertAlmostEqual(model_params.trim_step(ratios), 0.01, places=9)

    def test_offset_puts_the_threshold_back(self):
        ratios = {code: 0.25 / (1 + 0.01 * code) for code in range(-8, 8)}
        step = model_params.trim_step(ratios)
        offset = model_params.comparator_offset(2.45, 0.25, step, 3, 0.6)
        ratio = model_params.model_ratio(0.25, step, 3)
        self.assertAlmostEqual((0.6 + offset) / ratio, 2.45, places=9)
        self.assertAlmostEqual(offset, 2.45 * 0.25 / 1.03 - 0.6, places=9)

    def test_model_threshold_follows_the_code(self):
        params = model_params.Parameters(3.3, (1.0, 2.0), (1e4, 1e4), 0.0, 0.0, 0.25, 0.01, 0.005)
        self.assertAlmostEqual(model_params.model_threshold(params, 0, 0.6), 0.605 / 0.25, places=9)
        self.assertAlmostEqual(model_params.model_threshold(params, 3, 0.6), 0.605 * 1.03 / 0.25, places=9)
        self.assertAlmostEqual(model_params.model_threshold(params, -3, 0.6), 0.605 * 0.97 / 0.25, places=9)

    def test_missing_code_zero_fails(self):
        with self.assertRaises(model_params.ModelError):
            model_params.trim_step({1: 0.2, 2: 0.19})


class TraceTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_last_row_of_each_time_is_kept(self):
        path = self.write("# time_s vout_v dec supply_charge_c\n0 0 0 0\n1e-9 0.5 0 0\n1e-9 0.7 1 2e-12\n"
                          "2e-9 0.6 1 2e-12\n# end\n")
        t, vout, dec, supply = model_params.read_trace(path, 2e-9)
        np.testing.assert_allclose(t, [0, 1e-9, 2e-9])
        np.testing.assert_allclose(vout, [0, 0.7, 0.6])
        np.testing.assert_allclose(dec, [0, 1, 1])

    def test_garbled_line_fails(self):
        path = self.write("0 0 0 0\n1e-9 x 0 0\n# end\n")
        with self.assertRaises(model_params.ModelError):
            model_params.read_trace(path, 1e-9)

    def test_trace_without_its_end_fails(self):
        path = self.write("0 0 0 0\n1e-9 0.5 0 0\n")
        with self.assertRaises(model_params.ModelError):
            model_params.read_trace(path, 1e-9)

    def test_short_trace_fails(self):
        path = self.write("0 0 0 0\n1e-9 0.5 0 0\n# end\n")
        with self.assertRaises(model_params.ModelError):
            model_params.read_trace(path, 1e-6)


class SettleTest(unittest.TestCase):
    def test_exponential_rise(self):
        t = np.linspace(0, 10e-6, 20001)
        vout = np.where(t < 1e-6, 0.0, 2.6 * (1 - np.exp(-(t - 1e-6) / 1e-6)))
        settle = model_params.settle_time(t, vout, 2.6, 1e-6)
        self.assertAlmostEqual(settle / (np.log(1 / 0.03) * 1e-6), 1.0, delta=1e-3)

    def test_never_settled_fails(self):
        t = np.linspace(0, 10e-6, 1001)
        with self.assertRaises(ValueError):
            model_params.settle_time(t, 0.9 * 2.6 * np.ones_like(t), 2.6, 1e-6)


class LevelTest(unittest.TestCase):
    def test_steady_levels_hold_the_target_and_the_top(self):
        self.assertEqual(model_params.steady_levels(2.0), (1.6, 2.0, 2.6, 2.8))
        self.assertEqual(model_params.steady_levels(2.6), (2.2, 2.6, 2.8))

    def test_schedule_is_contiguous(self):
        schedule = model_params.level_schedule((1.0, 2.0, 3.0))
        self.assertEqual(schedule[0][0], 0.0)
        for (_, end), (start, _) in zip(schedule, schedule[1:]):
            self.assertEqual(end, start)


if __name__ == "__main__":
    unittest.main()
