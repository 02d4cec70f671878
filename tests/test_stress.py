"""Device stress tests"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.rawfile import read_raw, write_raw  # noqa: E402
from tools.stress import (ListingError, StressError, device_stress, parse_listing,  # noqa: E402
                          read_listing)

CASES = ROOT / "tests" / "cases"
KIT_CASES = ROOT / "build" / "tests" / "cases"  # written by tests/cases/raw_kit_generate.sh
US = 1e-6

BASELINE = {"n": {"d": 0.2, "g": 0.3, "s": 0.1, "b": 0.0},
            "p": {"d": 0.2, "g": 0.3, "s": 0.1, "b": 0.5}}
KINDS = {"xa": "n", "xb": "n", "xe": "n", "xf": "n", "xg": "p", "xh": "p", "xc": "p", "xd": "p"}

# Each pair of devices (or nodes) gets one triangular excursion each: (node, peak value, time in us).
# The second of every pair is the worse one before the waveforms are swapped.
EXCURSIONS = [
    (("xa_d", 1.10, 1.0), ("xb_d", 1.25, 2.0)),
    (("xe_d", 2.90, 3.0), ("xf_d", 3.10, 4.0)),
    (("xg_b", 0.00, 5.0), ("xh_b", -0.15, 6.0)),
    (("xe_b", 0.30, 7.0), ("xf_b", 0.45, 8.0)),
    (("m1", -0.20, 9.0), ("m2", -0.40, 9.5)),
]
HALF_WIDTH = 0.2


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


def pair_signals(swap=False, seed=11):
    # Piecewise-linear waves on an uneven grid that holds every corner.
    corners = sorted({time + offset for pair in EXCURSIONS for _, _, time in pair
                      for offset in (-HALF_WIDTH, 0.0, HALF_WIDTH)})
    generator = np.random.default_rng(seed)
    grid = np.cumsum(generator.uniform(0.1, 10.0, 1500))
    grid = np.union1d(10.0 * grid / grid[-1], corners)
    time = np.union1d([0.0], grid)

    signals = {}
    for device, kind in KINDS.items():
        for terminal, level in BASELINE[kind].items():
            signals[f"{device}_{terminal}"] = np.full(time.size, level)
    signals["m1"] = np.zeros(time.size)
    signals["m2"] = np.zeros(time.size)

    for first, second in EXCURSIONS:
        if swap:
            first, second = (second[0], first[1], first[2]), (first[0], second[1], second[2])
        for node, peak, centre in (first, second):
            base = signals[node][0]
            signals[node] = np.interp(time, [centre - HALF_WIDTH, centre, centre + HALF_WIDTH],
                                      [base, peak, base])
    return time * US, signals


def write_signals(path, time, signals, drop=()):
    names = [name for name in signals if name not in drop]
    data = np.column_stack([time] + [signals[name] for name in names])
    write_raw(path, ["time"] + [f"v({name})" for name in names], ["time"] + ["voltage"] * len(names), data)


def brute_force(raw, devices, min_nodes=()):
    # Loop over devices and pairs one by one, as a check on the vectorised code.
    def level(node):
        return np.zeros(raw.npoints) if node in ("0", "gnd") else raw.vector(node)

    best = {}

    def offer(key, values, device, detail):
        index = int(np.argmax(values))
        if key not in best or values[index] > best[key][0]:
            best[key] = (float(values[index]), device, detail, float(raw.time[index]))

    for device in devices:
        volts = [level(node) for node in device.nodes]
        key = f"{device.flavour}_max_v"
        for first, second, name in ((0, 1, "d-g"), (0, 2, "d-s"), (0, 3, "d-b"),
                                    (1, 2, "g-s"), (1, 3, "g-b"), (2, 3, "s-b")):
            offer(key, np.abs(volts[first] - volts[second]), device.label, name)
        drain, _, source, bulk = volts
        if device.polarity == "p":
            offer("well_fwd_max_v", np.maximum(source, drain) - bulk, device.label, "")
        else:
            offer("body_fwd_max_v", bulk - np.minimum(source, drain), device.label, "")
    for node in min_nodes:
        offer("node_min_v", -level(node), None, node)
    if "node_min_v" in best:
        value, device, detail, time = best["node_min_v"]
        best["node_min_v"] = (-value, device, detail, time)
    return best


class Listing(unittest.TestCase):
    def test_kit_listing(self):
        devices = read_listing(KIT_CASES / "listing_kit.txt")
        note(f"kit listing: {[device.label for device in devices]}")
        found = {device.label: (device.flavour, device.polarity, device.nodes) for device in devices}
        self.assertEqual(found, {
            "x1.x2.xn": ("lv", "n", ("y", "a", "0", "0")),
            "x1.x2.xp": ("lv", "p", ("y", "a", "vdd", "vdd")),
            "x1.x2.xh": ("hv", "p", ("vhi", "y", "x1.x2.out", "nw")),
            "x1.x2.xhn": ("hv", "n", ("x1.x2.out", "a", "0", "0")),
        })
        self.assertEqual(devices[0].name, "n.x1.x2.xn.nsg13_lv_nmos")

    def test_continued_card(self):
        devices = read_listing(CASES / "listing_continued.txt")
        self.assertEqual([device.nodes for device in devices],
                         [("x1.y", "x1.a", "0", "vsub"), ("x1.y", "x1.a", "vdd", "vdd")])
        self.assertEqual([(device.flavour, device.polarity) for device in devices], [("lv", "n"), ("hv", "p")])

    def test_three_nodes_fails(self):
        with self.assertRaises(ListingError) as caught:
            read_listing(CASES / "listing_three_nodes.txt")
        self.assertIn("line 385", str(caught.exception))
        note(f"rejected: {caught.exception}")

    def test_misspelt_model_fails(self):
        with self.assertRaises(ListingError):
            read_listing(CASES / "listing_bad_model.txt")

    def test_no_transistor_fails(self):
        with self.assertRaises(ListingError):
            read_listing(CASES / "listing_no_mos.txt")
        with self.assertRaises(ListingError):
            parse_listing("")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            read_listing(CASES / "listing_absent.txt")


class KitStress(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.raw = read_raw(KIT_CASES / "raw_kit_bin.raw")
        cls.devices = read_listing(KIT_CASES / "listing_kit.txt")

    def test_known_values(self):
        results = device_stress(self.raw, self.devices, min_nodes=["y", "x1.x2.out"])
        for key, peak in results.items():
            note(f"kit {key} = {peak.value:.6f} at {peak.device.label if peak.device else peak.detail}")

        # The well of the hv pmos sits 0.2 V below its 2.5 V drain from 8 ns to 10 ns.
        well = results["well_fwd_max_v"]
        self.assertAlmostEqual(well.value, 0.2, places=6)
        self.assertEqual(well.device.label, "x1.x2.xh")
        self.assertAlmostEqual(well.time, 8e-9, delta=1e-12)

        # The hv pmos sees its 2.7 V well against a gate near 0 V.
        self.assertEqual(results["hv_max_v"].device.label, "x1.x2.xh")
        self.assertEqual(results["hv_max_v"].detail, "g-b")
        self.assertGreater(results["hv_max_v"].value, 2.7)
        self.assertLess(results["hv_max_v"].value, 2.75)

        self.assertGreater(results["lv_max_v"].value, 1.2)
        self.assertLess(results["lv_max_v"].value, 1.3)
        self.assertLess(results["node_min_v"].value, 0.0)
        self.assertAlmostEqual(results["node_min_v"].value, -results["body_fwd_max_v"].value, places=12)

    def test_against_brute_force(self):
        results = device_stress(self.raw, self.devices, min_nodes=["y", "x1.x2.out"], chunk_rows=13)
        reference = brute_force(self.raw, self.devices, ["y", "x1.x2.out"])
        self.assertEqual(sorted(results), sorted(reference))
        for key, (value, label, detail, time) in reference.items():
            peak = results[key]
            self.assertEqual(peak.value, value, key)
            self.assertEqual(peak.device.label if peak.device else None, label, key)
            self.assertEqual(peak.time, time, key)

    def test_window_cuts_well_bias(self):
        results = device_stress(self.raw, self.devices, t0=2e-9, t1=7.5e-9)
        well = results["well_fwd_max_v"]
        self.assertAlmostEqual(well.value, 0.1, places=6)
        self.assertEqual(well.time, 7.5e-9)


class PairStress(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.listings = [read_listing(CASES / "listing_pair.txt"),
                        read_listing(CASES / "listing_pair_reversed.txt")]
        cls.raws = {}
        for swap in (False, True):
            path = os.path.join(cls.folder.name, f"pair_{swap}.raw")
            write_signals(path, *pair_signals(swap))
            cls.raws[swap] = read_raw(path)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, swap, devices, **options):
        results = device_stress(self.raws[swap], devices, min_nodes=["m1", "m2"], **options)
        expected = {
            "lv_max_v": (1.25, "xa" if swap else "xb", "d-b", 2.0),
            "hv_max_v": (3.10, "xe" if swap else "xf", "d-b", 4.0),
            "well_fwd_max_v": (0.35, "xg" if swap else "xh", "max(s,d)-b", 6.0),
            "body_fwd_max_v": (0.35, "xe" if swap else "xf", "b-min(s,d)", 8.0),
            "node_min_v": (-0.40, None, "m1" if swap else "m2", 9.5),
        }
        for key, (value, label, detail, time) in expected.items():
            peak = results[key]
            self.assertAlmostEqual(peak.value, value, places=12, msg=key)
            self.assertEqual(peak.device.label if peak.device else None, label, key)
            self.assertEqual(peak.detail, detail, key)
            self.assertAlmostEqual(peak.time, time * US, delta=1e-15, msg=key)
        return results

    def test_both_orders(self):
        for swap in (False, True):
            for devices in self.listings:
                results = self.check(swap, devices)
                note(f"swap={swap}, first device {devices[0].label}: lv worst at "
                     f"{results['lv_max_v'].device.label}, min at {results['node_min_v'].detail}")

    def test_chunk_sizes_agree(self):
        for rows in (1, 7, 500):
            self.check(True, self.listings[1], chunk_rows=rows)

    def test_against_brute_force(self):
        raw = self.raws[False]
        results = device_stress(raw, self.listings[0], min_nodes=["m1", "m2"])
        for key, (value, label, detail, time) in brute_force(raw, self.listings[0], ["m1", "m2"]).items():
            self.assertEqual(results[key].value, value, key)
            self.assertEqual(results[key].time, time, key)

    def test_window(self):
        raw = self.raws[False]
        results = device_stress(raw, self.listings[0], t0=0.0, t1=1.5 * US)
        self.assertAlmostEqual(results["lv_max_v"].value, 1.10, places=12)
        self.assertEqual(results["lv_max_v"].device.label, "xa")

        # Start the window on the falling side of the worst lv excursion.
        results = device_stress(raw, self.listings[0], t0=2.05 * US, t1=10 * US)
        self.assertAlmostEqual(results["lv_max_v"].value, 0.2 + 1.05 * 0.75, places=9)
        self.assertEqual(results["lv_max_v"].time, 2.05 * US)

    def test_negative_well_bias_reported(self):
        time, signals = pair_signals()
        for node in ("xg_b", "xh_b"):
            signals[node] = np.full(time.size, 0.5)
        path = os.path.join(self.folder.name, "no_dip.raw")
        write_signals(path, time, signals)
        results = device_stress(read_raw(path), self.listings[0])
        self.assertAlmostEqual(results["well_fwd_max_v"].value, -0.3, places=12)

    def test_missing_node_fails(self):
        time, signals = pair_signals()
        path = os.path.join(self.folder.name, "no_xb_s.raw")
        write_signals(path, time, signals, drop=["xb_s"])
        raw = read_raw(path)
        with self.assertRaises(StressError) as caught:
            device_stress(raw, self.listings[0])
        self.assertIn("xb_s", str(caught.exception))
        note(f"rejected: {caught.exception}".replace(self.folder.name + os.sep, ""))
        with self.assertRaises(StressError):
            device_stress(self.raws[False], self.listings[0], min_nodes=["m3"])

    def test_bad_window_fails(self):
        raw = self.raws[False]
        for t0, t1 in ((-1 * US, 5 * US), (5 * US, 11 * US), (6 * US, 5 * US), (float("nan"), 5 * US)):
            with self.assertRaises(StressError):
                device_stress(raw, self.listings[0], t0=t0, t1=t1)


if __name__ == "__main__":
    unittest.main()
