"""Waveform measurement tests"""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import waveform  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


def uneven_grid(start, stop, count, seed, keep=()):
    # Draw random steps between 0.1x and 10x so that sample counts and time disagree.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1, 10.0, count)
    edges = np.concatenate(([0.0], np.cumsum(steps)))
    grid = start + (stop - start) * edges / edges[-1]
    grid = np.union1d(grid, np.asarray(keep, dtype=float))
    return grid[(grid >= start) & (grid <= stop)]


def sawtooth(t, period, low, high, rise_share):
    # Ramp from low to high over rise_share of the period, then back down.
    phase = np.mod(t, period) / period
    up = low + (high - low) * phase / rise_share
    down = high - (high - low) * (phase - rise_share) / (1 - rise_share)
    return np.where(phase < rise_share, up, down)


def pulses(t, rises, width, high=1.2):
    marker = np.zeros_like(t)
    for rise in rises:
        marker[(t >= rise) & (t < rise + width)] = high
    return marker


class Crossings(unittest.TestCase):
    def test_triangle_edges(self):
        t = uneven_grid(0, 1, 300, 1)
        v = np.interp(t, [0, 0.5, 1], [0.0, 2.0, 0.0])
        rises = waveform.crossings(t, v, 0.5, "rise")
        falls = waveform.crossings(t, v, 0.5, "fall")
        np.testing.assert_allclose(rises, [0.125], atol=1e-12)
        np.testing.assert_allclose(falls, [0.875], atol=1e-12)
        np.testing.assert_allclose(waveform.crossings(t, v, 0.5, "both"), [0.125, 0.875], atol=1e-12)

    def test_interpolates_between_samples(self):
        t = np.array([0.0, 1.0, 4.0])
        v = np.array([0.0, 1.0, -2.0])
        np.testing.assert_allclose(waveform.crossings(t, v, 0.25, "rise"), [0.25])
        np.testing.assert_allclose(waveform.crossings(t, v, -1.0, "fall"), [3.0])

    def test_rejects(self):
        t = np.array([0.0, 1.0, 2.0])
        with self.assertRaises(WaveformError):
            waveform.crossings(t, t, 0.5, "up")
        with self.assertRaises(WaveformError):
            waveform.crossings(t, t, float("nan"))
        with self.assertRaises(WaveformError):
            waveform.crossings([], [], 0.5)
        with self.assertRaises(WaveformError):
            waveform.crossings(t, t[:2], 0.5)
        with self.assertRaises(WaveformError):
            waveform.crossings([0.0, 2.0, 1.0], t, 0.5)
        with self.assertRaises(WaveformError):
            waveform.crossings(t, [0.0, float("nan"), 1.0], 0.5)


class WholeCycles(unittest.TestCase):
    def setUp(self):
        self.rises = [1.0, 2.5, 4.0, 5.5, 7.0]
        self.t = uneven_grid(0, 8, 4000, 2)
        self.marker = pulses(self.t, self.rises, 0.3)

    def test_rising_boundaries(self):
        cycles = waveform.whole_cycles(self.t, self.marker, 0.6, 2.0, 6.0)
        note(f"cycles {cycles}")
        self.assertAlmostEqual(cycles.start, 2.5, delta=0.01)
        self.assertAlmostEqual(cycles.end, 5.5, delta=0.01)
        self.assertEqual(cycles.count, 2)

    def test_inverted_marker_moves_boundaries(self):
        # The falling edges of this marker are 0.3 after its rises.
        inverted = 1.2 - self.marker
        cycles = waveform.whole_cycles(self.t, inverted, 0.6, 2.0, 6.0)
        self.assertAlmostEqual(cycles.start, 2.8, delta=0.01)
        self.assertAlmostEqual(cycles.end, 5.8, delta=0.01)
        self.assertEqual(cycles.count, 2)

    def test_whole_record(self):
        cycles = waveform.whole_cycles(self.t, self.marker, 0.6, 0.0, 8.0)
        self.assertEqual(cycles.count, 4)

    def test_single_crossing_fails(self):
        with self.assertRaises(WaveformError):
            waveform.whole_cycles(self.t, self.marker, 0.6, 2.0, 3.5)
        step = np.where(self.t > 3.0, 1.2, 0.0)
        with self.assertRaises(WaveformError):
            waveform.whole_cycles(self.t, step, 0.6, 0.0, 8.0)

    def test_window_outside_record(self):
        with self.assertRaises(WaveformError):
            waveform.whole_cycles(self.t, self.marker, 0.6, -1.0, 6.0)
        with self.assertRaises(WaveformError):
            waveform.whole_cycles(self.t, self.marker, 0.6, 6.0, 2.0)
        with self.assertRaises(WaveformError):
            waveform.whole_cycles(self.t, self.marker, 0.6, 2.0, 9.0)


class SteadyEdges(unittest.TestCase):
    def setUp(self):
        self.rises = [1.0, 2.5, 4.0, 5.2, 6.6, 7.9]
        self.t = uneven_grid(0, 9, 5000, 5)
        self.marker = pulses(self.t, self.rises, 0.3)

    def test_skips_two_cycles_after_first_high(self):
        edges = waveform.steady_edges(self.t, self.marker, 0.6, 0.5)
        note(f"steady edges {np.round(edges, 3)}")
        np.testing.assert_allclose(edges, self.rises[2:], atol=0.01)

    def test_skips_as_told(self):
        edges = waveform.steady_edges(self.t, self.marker, 0.6, 0.5, skip=1)
        np.testing.assert_allclose(edges, self.rises[1:], atol=0.01)

    def test_first_high_after_start(self):
        # Rises before the start do not count.
        edges = waveform.steady_edges(self.t, self.marker, 0.6, 2.0)
        np.testing.assert_allclose(edges, self.rises[3:], atol=0.01)

    def test_high_at_start_counts(self):
        # The marker is high at 1.1, so the first cycle ends on the rise at 2.5.
        edges = waveform.steady_edges(self.t, self.marker, 0.6, 1.1)
        np.testing.assert_allclose(edges, self.rises[2:], atol=0.01)

    def test_falling_edges_do_not_count(self):
        inverted = 1.2 - self.marker
        edges = waveform.steady_edges(self.t, inverted, 0.6, 0.5)
        # The inverted marker is high at the start, and rises 0.3 after each pulse.
        np.testing.assert_allclose(edges, np.array(self.rises[1:]) + 0.3, atol=0.01)

    def test_too_few_cycles(self):
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, self.marker, 0.6, 6.0)
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, np.zeros_like(self.t), 0.6, 0.5)

    def test_rejects(self):
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, self.marker, 0.6, -1.0)
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, self.marker, 0.6, 0.5, skip=0)
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, self.marker[:-1], 0.6, 0.5)
        garbled = self.marker.copy()
        garbled[100] = np.nan
        with self.assertRaises(WaveformError):
            waveform.steady_edges(self.t, garbled, 0.6, 0.5)


class LastEdges(unittest.TestCase):
    def setUp(self):
        self.rises = [1.0, 2.5, 4.0, 4.2, 4.4, 4.6, 7.0]
        self.t = uneven_grid(0, 9, 5000, 6)
        self.marker = pulses(self.t, self.rises, 0.05)

    def test_last_two_cycles(self):
        edges = waveform.last_edges(self.t, self.marker, 0.6, 4.1)
        note(f"last edges before 4.1: {np.round(edges, 3)}")
        np.testing.assert_allclose(edges, [1.0, 2.5, 4.0], atol=0.01)

    def test_span_takes_more_cycles(self):
        edges = waveform.last_edges(self.t, self.marker, 0.6, 4.7, span=0.5)
        np.testing.assert_allclose(edges, [4.2, 4.4, 4.6], atol=0.01)
        edges = waveform.last_edges(self.t, self.marker, 0.6, 4.7, span=0.7)
        np.testing.assert_allclose(edges, [4.0, 4.2, 4.4, 4.6], atol=0.01)

    def test_span_never_takes_fewer(self):
        edges = waveform.last_edges(self.t, self.marker, 0.6, 8.0, span=0.5)
        np.testing.assert_allclose(edges, [4.4, 4.6, 7.0], atol=0.01)

    def test_too_few_cycles(self):
        with self.assertRaises(WaveformError):
            waveform.last_edges(self.t, self.marker, 0.6, 2.6)
        with self.assertRaises(WaveformError):
            waveform.last_edges(self.t, np.zeros_like(self.t), 0.6, 8.0)

    def test_rejects(self):
        with self.assertRaises(WaveformError):
            waveform.last_edges(self.t, self.marker, 0.6, 10.0)
        with self.assertRaises(WaveformError):
            waveform.last_edges(self.t, self.marker, 0.6, 8.0, count=0)
        with self.assertRaises(WaveformError):
            waveform.last_edges(self.t, self.marker[:-1], 0.6, 8.0)


class CycleRipples(unittest.TestCase):
    def triangles(self, heights):
        # One triangle per unit cycle, from 2.0 V up to 2.0 V plus its height and back.
        vertices = np.arange(0, len(heights) + 0.01, 0.5)
        t = uneven_grid(0, len(heights), 3000, 7, keep=vertices)
        peaks = np.array([[2.0, 2.0 + height] for height in heights]).ravel()
        return t, np.interp(t, vertices, np.append(peaks, 2.0))

    def test_known_ripples(self):
        t, v = self.triangles([0.06, 0.10, 0.03])
        ripples = waveform.cycle_ripples(t, v, [0.0, 1.0, 2.0, 3.0])
        note(f"cycle ripples {np.round(ripples * 1e3, 3)} mV")
        np.testing.assert_allclose(ripples, [0.06, 0.10, 0.03], atol=1e-9)

    def test_worst_in_both_orders(self):
        for heights in ([0.05, 0.02], [0.02, 0.05]):
            t, v = self.triangles(heights)
            ripples = waveform.cycle_ripples(t, v, [0.0, 1.0, 2.0])
            self.assertAlmostEqual(ripples.max(), 0.05, places=9)
            self.assertEqual(int(np.argmax(ripples)), heights.index(0.05))

    def test_rejects(self):
        t, v = self.triangles([0.05, 0.02])
        with self.assertRaises(WaveformError):
            waveform.cycle_ripples(t, v, [1.0])
        with self.assertRaises(WaveformError):
            waveform.cycle_ripples(t, v, [1.0, 0.5])
        with self.assertRaises(WaveformError):
            waveform.cycle_ripples(t, v, [0.0, 3.0])
        with self.assertRaises(WaveformError):
            waveform.cycle_ripples(t, v[:-1], [0.0, 1.0])


class MeanAndRipple(unittest.TestCase):
    def test_symmetric_sawtooth(self):
        # Sample every vertex so that the trapezoid rule is exact.
        period = 1.0
        vertices = np.arange(0, 10.01, 0.5)
        t = uneven_grid(0, 10, 2000, 3, keep=vertices)
        v = sawtooth(t, period, 2.9, 3.1, 0.5)
        mean, ripple = waveform.mean_and_ripple(t, v, 2.0, 8.0)
        note(f"sawtooth mean {mean:.6f} V, ripple {ripple * 1e3:.3f} mV")
        self.assertAlmostEqual(mean, 3.0, places=9)
        self.assertAlmostEqual(ripple, 0.2, places=9)

    def test_time_weighting(self):
        # Ramp for 1 s then hold high for 1 s, sampled 50 times denser on the hold.
        t = np.concatenate((np.linspace(0, 1, 11), np.linspace(1, 2, 501)[1:]))
        v = np.where(t < 1, 2.9 + 0.2 * t, 3.1)
        mean, ripple = waveform.mean_and_ripple(t, v, 0.0, 2.0)
        self.assertAlmostEqual(mean, 3.05, places=12)
        self.assertAlmostEqual(ripple, 0.2, places=12)
        self.assertGreater(v.mean() - mean, 0.03)

    def test_window_edges_interpolated(self):
        t = np.array([0.0, 1.0, 3.0, 4.0])
        v = np.array([0.0, 1.0, 3.0, 4.0])
        mean, ripple = waveform.mean_and_ripple(t, v, 0.5, 2.5)
        self.assertAlmostEqual(mean, 1.5, places=12)
        self.assertAlmostEqual(ripple, 2.0, places=12)

    def test_asymmetric_sawtooth_on_uneven_grid(self):
        vertices = np.concatenate([np.arange(0, 6, 1.0), np.arange(0, 6, 1.0) + 0.8])
        t = uneven_grid(0, 5, 3000, 4, keep=vertices)
        v = sawtooth(t, 1.0, 1.0, 2.0, 0.8)
        mean, ripple = waveform.mean_and_ripple(t, v, 1.0, 4.0)
        self.assertAlmostEqual(mean, 1.5, places=9)
        self.assertAlmostEqual(ripple, 1.0, places=9)

    def test_rejects(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple(t, t, 0.5, 1.5)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple(t, t, 0.6, 0.4)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple(t, t[::-1].copy() * 0 + np.nan, 0.1, 0.4)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple(t[::-1], t, 0.1, 0.4)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple(t, t[1:], 0.1, 0.4)
        with self.assertRaises(WaveformError):
            waveform.mean_and_ripple([], [], 0.1, 0.4)


class Settling(unittest.TestCase):
    def test_exponential(self):
        tau = 1e-6
        t = uneven_grid(0, 20e-6, 20000, 5)
        v = 2.6 * (1 - np.exp(-t / tau))
        settle = waveform.settling_time(t, v, 2.6, 0.03 * 2.6, 0.0)
        note(f"exponential settles in {settle * 1e6:.4f} us, expected {np.log(1 / 0.03):.4f} us")
        self.assertAlmostEqual(settle, tau * np.log(1 / 0.03), delta=tau * 2e-3)

    def test_relative_to_start(self):
        tau = 1e-6
        start = 5e-6
        t = uneven_grid(0, 25e-6, 20000, 6, keep=[start])
        v = np.where(t < start, 0.0, 2.6 * (1 - np.exp(-(t - start) / tau)))
        settle = waveform.settling_time(t, v, 2.6, 0.078, start)
        self.assertAlmostEqual(settle, tau * np.log(1 / 0.03), delta=tau * 2e-3)

    def test_last_entry_counts(self):
        # Enters the band at 1, leaves at 2 and enters for good at 3.5.
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0])
        v = np.array([0.0, 1.0, 1.3, 1.3, 1.0, 1.0])
        settle = waveform.settling_time(t, v, 1.0, 0.1, 0.0)
        self.assertAlmostEqual(settle, 3.0 + 2.0 / 3.0, places=12)

    def test_from_below(self):
        t = np.array([0.0, 2.0, 4.0])
        v = np.array([0.0, 1.0, 1.0])
        self.assertAlmostEqual(waveform.settling_time(t, v, 1.0, 0.1, 0.0), 1.8, places=12)
        self.assertAlmostEqual(waveform.settling_time(t, v, 1.0, 0.1, 1.0), 0.8, places=12)

    def test_already_settled(self):
        t = np.linspace(0, 1, 5)
        self.assertEqual(waveform.settling_time(t, np.full(5, 1.02), 1.0, 0.03, 0.2), 0.0)

    def test_never_settles(self):
        t = np.linspace(0, 1, 101)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, 2.0 * t, 1.0, 0.03, 0.0)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, 1.0 + 0.2 * np.sin(40 * t), 1.0, 0.03, 0.0)

    def test_rejects(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, t, 1.0, 0.0, 0.0)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, t, 1.0, 0.1, -0.5)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, t, 1.0, 0.1, 1.0)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, t[:5], 1.0, 0.1, 0.0)
        with self.assertRaises(WaveformError):
            waveform.settling_time(t, np.full(11, np.nan), 1.0, 0.1, 0.0)


class Power(unittest.TestCase):
    def test_supply_sign(self):
        # A 1.2 V supply delivering 10 uA reads -10 uA in ngspice.
        t = uneven_grid(0, 1e-6, 500, 7)
        v = np.full_like(t, 1.2)
        i = np.full_like(t, -10e-6)
        self.assertAlmostEqual(waveform.average_power(t, v, i, 0, 1e-6), -12e-6, delta=1e-15)
        self.assertAlmostEqual(waveform.delivered_power(t, v, i, 0, 1e-6), 12e-6, delta=1e-15)

    def test_time_weighted_pulses(self):
        # 100 uA for the first 20 % of each period, sampled densely inside the pulse.
        period = 1e-6
        edge = 1e-12
        corners, amps = [], []
        for k in range(4):
            start = k * period
            corners += [start, start + edge, start + 0.2 * period, start + 0.2 * period + edge]
            amps += [0.0, -100e-6, -100e-6, 0.0]
        corners.append(4e-6)
        amps.append(0.0)
        dense = np.concatenate([np.linspace((k + 0.01) * period, (k + 0.19) * period, 400) for k in range(4)])
        t = np.union1d(uneven_grid(0, 4e-6, 300, 8, keep=corners), dense)
        current = np.interp(t, corners, amps)
        volts = np.full_like(t, 2.0)
        power = waveform.delivered_power(t, volts, current, 0, 4e-6)
        note(f"pulsed supply delivers {power * 1e6:.4f} uW, expected 40 uW")
        self.assertAlmostEqual(power, 40e-6, delta=0.01e-6)
        self.assertGreater(np.mean(volts * -current), 2 * 40e-6)

    def test_window_edges(self):
        t = np.array([0.0, 1.0, 2.0])
        v = np.array([1.0, 1.0, 1.0])
        i = np.array([0.0, -2.0, 0.0])
        self.assertAlmostEqual(waveform.delivered_power(t, v, i, 0.5, 1.5), 1.5, places=12)

    def test_rejects(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(WaveformError):
            waveform.average_power(t, t, t[:-1], 0, 1)
        with self.assertRaises(WaveformError):
            waveform.average_power(t, t, t, 0, 2)
        with self.assertRaises(WaveformError):
            waveform.average_power(t, t, np.full(11, np.nan), 0, 1)
        with self.assertRaises(WaveformError):
            waveform.delivered_power([], [], [], 0, 1)


if __name__ == "__main__":
    unittest.main()
