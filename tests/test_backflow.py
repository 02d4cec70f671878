"""Tests of the output switch reverse-charge measurement"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import backflow, waveform  # noqa: E402

VDD = 1.2
PERIOD = 50e-9
STEP = 0.02e-9


def pump(reverse_at=0.2e-9, reverse_amps=50e-6, stray_at=None, stray_amps=50e-6, cycles=20):
    """Plate and switch current of a switch that delivers 1.8 pC per cycle.

    The plate rises at 10 ns and falls at 35 ns of each cycle with 0.5 ns edges.
    A reverse pulse of 0.2 ns sits reverse_at after the start of each rising
    edge, and another one, if asked, stray_at after the cycle start.
    """
    t = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    phase = np.mod(t, PERIOD)
    plate = VDD * np.clip(np.minimum((phase - 10e-9) / 0.5e-9, (35.5e-9 - phase) / 0.5e-9), 0, 1)
    current = np.where((phase >= 12e-9) & (phase < 30e-9), 100e-6, 0.0)
    pulse = (phase >= 10e-9 + reverse_at) & (phase < 10e-9 + reverse_at + 0.2e-9)
    current = current - np.where(pulse, reverse_amps, 0.0)
    if stray_at is not None:
        stray = (phase >= stray_at) & (phase < stray_at + 0.2e-9)
        current = current - np.where(stray, stray_amps, 0.0)
    return t, current, plate


class ReverseShareTest(unittest.TestCase):
    def window(self, t):
        return 2 * PERIOD, t[-1] - PERIOD

    def test_known_share(self):
        print("reverse share of a pulse inside the rising edge")
        t, current, plate = pump()
        share, reverse, packet = backflow.reverse_share(t, current, plate, VDD, *self.window(t))
        self.assertAlmostEqual(reverse, 10e-15, delta=0.3e-15)
        self.assertAlmostEqual(packet, 1.79e-12, delta=0.01e-12)
        self.assertAlmostEqual(share, 100 * 10e-15 / 1.79e-12, delta=0.02)

    def test_twice_the_pulse(self):
        t, current, plate = pump(reverse_amps=100e-6)
        share, _, _ = backflow.reverse_share(t, current, plate, VDD, *self.window(t))
        self.assertAlmostEqual(share, 100 * 20e-15 / 1.78e-12, delta=0.03)

    def test_falling_edge_counts(self):
        print("a pulse on the falling edge counts, one away from both edges does not")
        t, current, plate = pump(reverse_amps=0.0, stray_at=35.1e-9)
        share, reverse, _ = backflow.reverse_share(t, current, plate, VDD, *self.window(t))
        self.assertAlmostEqual(reverse, 10e-15, delta=1e-15)
        t, current, plate = pump(reverse_amps=0.0, stray_at=40e-9)
        share, reverse, packet = backflow.reverse_share(t, current, plate, VDD, *self.window(t))
        self.assertLess(reverse, 1e-18)
        self.assertAlmostEqual(packet, 1.79e-12, delta=0.01e-12)

    def test_pulse_after_the_edge(self):
        t, current, plate = pump(reverse_at=1.0e-9)
        _, reverse, _ = backflow.reverse_share(t, current, plate, VDD, *self.window(t))
        self.assertLess(reverse, 1e-18)

    def test_worst_in_both_orders(self):
        print("worst of two switches, in both orders")
        t, small, plate = pump()
        _, large, _ = pump(reverse_amps=100e-6)
        window = self.window(t)
        name, shares = backflow.worst_share(t, {"a": (small, plate), "b": (large, plate)}, VDD, *window)
        self.assertEqual(name, "b")
        name, shares = backflow.worst_share(t, {"a": (large, plate), "b": (small, plate)}, VDD, *window)
        self.assertEqual(name, "a")
        self.assertGreater(shares["a"][0], 1.9 * shares["b"][0])

    def test_bad_inputs(self):
        print("garbled and missing inputs fail")
        t, current, plate = pump()
        window = self.window(t)
        broken = current.copy()
        broken[100] = np.nan
        with self.assertRaises(waveform.WaveformError):
            backflow.reverse_share(t, broken, plate, VDD, *window)
        with self.assertRaises(waveform.WaveformError):
            backflow.reverse_share(t, current[:-1], plate, VDD, *window)
        with self.assertRaises(waveform.WaveformError):
            backflow.reverse_share(t, current, np.zeros_like(plate), VDD, *window)
        with self.assertRaises(waveform.WaveformError):
            backflow.reverse_share(t, -current, plate, VDD, *window)
        with self.assertRaises(waveform.WaveformError):
            backflow.worst_share(t, {}, VDD, *window)


if __name__ == "__main__":
    unittest.main()
