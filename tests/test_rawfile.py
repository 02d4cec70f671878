"""Raw file reader tests"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.rawfile import RawFileError, read_raw, write_raw  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_CASES = ROOT / "build" / "tests" / "cases"  # written by tests/cases/raw_kit_generate.sh
KIT_BINARY = KIT_CASES / "raw_kit_bin.raw"
KIT_ASCII = KIT_CASES / "raw_kit_ascii.raw"


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


class KitFiles(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.binary = read_raw(KIT_BINARY)
        cls.ascii = read_raw(KIT_ASCII)
        note(f"kit raw files: {cls.binary.npoints} points, {cls.binary.nvars} vectors")

    def test_header(self):
        for raw in (self.binary, self.ascii):
            self.assertEqual(raw.npoints, 217)
            self.assertEqual(raw.nvars, 37)
            self.assertEqual(raw.names[0], "time")
            self.assertIn("v(x1.x2.out)", raw.names)
            self.assertIn("i(vdd)", raw.names)

    def test_binary_matches_ascii(self):
        self.assertEqual(self.binary.names, self.ascii.names)
        difference = np.abs(self.binary.rows(0, 217) - self.ascii.rows(0, 217))
        self.assertLess(difference.max(), 1e-12)

    def test_time_axis(self):
        time = self.binary.time
        self.assertEqual(time[0], 0.0)
        self.assertAlmostEqual(time[-1], 12e-9, delta=1e-15)
        self.assertTrue(np.all(np.diff(time) > 0))

    def test_known_sources(self):
        # check columns against the sources of the deck
        time = self.binary.time
        self.assertTrue(np.allclose(self.binary.vector("vdd"), 1.2))
        self.assertTrue(np.allclose(self.binary.vector("vhi"), 2.5))
        well = self.binary.vector("nw")
        self.assertAlmostEqual(np.interp(9e-9, time, well), 2.3, places=9)
        self.assertAlmostEqual(np.interp(3e-9, time, well), 2.7, places=9)
        drive = self.binary.vector("a")
        self.assertAlmostEqual(np.interp(0.5e-9, time, drive), 0.0, places=9)
        self.assertAlmostEqual(np.interp(2.0e-9, time, drive), 1.2, places=9)

    def test_name_forms(self):
        raw = self.binary
        reference = raw.vector("v(x1.x2.out)")
        for name in ("x1.x2.out", "X1.X2.OUT", "V(x1.x2.out)", " v(X1.x2.Out) "):
            np.testing.assert_array_equal(raw.vector(name), reference)
        self.assertFalse(np.array_equal(reference, raw.vector("x1.x2.load")))

    def test_source_current(self):
        raw = self.binary
        np.testing.assert_array_equal(raw.current("vdd"), raw.current("i(vdd)"))
        np.testing.assert_array_equal(raw.current("VDD"), raw.vector("i(vdd)"))
        self.assertNotEqual(raw.current("vdd")[50], raw.vector("vdd")[50])

    def test_unknown_name(self):
        with self.assertRaises(RawFileError):
            self.binary.vector("x1.x2.nothere")
        with self.assertRaises(RawFileError):
            self.ascii.vector("v(nothere)")
        with self.assertRaises(RawFileError):
            self.binary.current("vnothere")
        with self.assertRaises(RawFileError):
            self.binary.current("x1.x2.out")

    def test_rows_match_vectors(self):
        column = self.binary.index("y")
        block = self.binary.rows(40, 90, [0, column])
        np.testing.assert_array_equal(block[:, 0], self.binary.time[40:90])
        np.testing.assert_array_equal(block[:, 1], self.binary.vector("y")[40:90])


class BrokenFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.binary = KIT_BINARY.read_bytes()
        self.ascii = KIT_ASCII.read_bytes()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, content):
        path = os.path.join(self.folder.name, name)
        with open(path, "wb") as handle:
            handle.write(content)
        return path

    def assertRejected(self, content, fragment, name="case.raw"):
        path = self.write(name, content)
        with self.assertRaises(RawFileError) as caught:
            read_raw(path)
        self.assertIn(fragment, str(caught.exception))
        note(f"rejected: {caught.exception}".replace(self.folder.name + os.sep, ""))

    def test_truncated_binary(self):
        self.assertRejected(self.binary[:-100], "truncated")
        self.assertRejected(self.binary[:-8], "truncated")

    def test_truncated_ascii(self):
        self.assertRejected(self.ascii[: len(self.ascii) // 2], "truncated")

    def test_truncated_header(self):
        cut = self.binary.index(b"Variables:") + 60
        self.assertRejected(self.binary[:cut], "variable list ends")

    def test_wrong_point_count(self):
        for count in (b"216", b"218"):
            changed = self.binary.replace(b"No. Points: 217", b"No. Points: " + count, 1)
            self.assertRejected(changed, "points")
            changed = self.ascii.replace(b"No. Points: 217", b"No. Points: " + count, 1)
            self.assertRejected(changed, "point")

    def test_missing_fields(self):
        for line in (b"No. Points: 217\n", b"Flags: real\n", b"Plotname: Transient Analysis\n",
                     b"No. Variables: 37\n"):
            for content in (self.binary, self.ascii):
                self.assertIn(line, content)
                self.assertRejected(content.replace(line, b"", 1), "missing")

    def test_complex_and_other_plots(self):
        self.assertRejected(self.binary.replace(b"Flags: real", b"Flags: complex", 1), "only real")
        self.assertRejected(self.ascii.replace(b"Plotname: Transient Analysis", b"Plotname: AC Analysis", 1),
                            "not a transient")
        self.assertRejected(self.binary.replace(b"Plotname: Transient Analysis", b"Plotname: Operating Point", 1),
                            "not a transient")

    def test_second_plot_appended(self):
        self.assertRejected(self.binary + self.binary, "wrong point count or a second plot")

    def test_garbled_ascii_value(self):
        start = self.ascii.index(b"Values:")
        position = self.ascii.index(b"e+00", start + 200)
        self.assertRejected(self.ascii[:position] + b"x+00" + self.ascii[position + 4:], "unreadable")

    def test_empty_and_missing_file(self):
        self.assertRejected(b"", "header incomplete")
        with self.assertRaises(OSError):
            read_raw(os.path.join(self.folder.name, "absent.raw"))

    def test_time_going_backwards(self):
        path = os.path.join(self.folder.name, "backwards.raw")
        data = np.array([[0.0, 1.0], [2.0, 1.0], [1.0, 1.0]])
        write_raw(path, ["time", "v(a)"], ["time", "voltage"], data)
        raw = read_raw(path)
        with self.assertRaises(RawFileError):
            raw.time


class Synthetic(unittest.TestCase):
    def test_round_trip_both_formats(self):
        generator = np.random.default_rng(7)
        time = np.cumsum(generator.uniform(1e-10, 5e-9, 300))
        data = np.column_stack([time, np.sin(time * 1e8), -1e-5 * np.cos(time * 3e8), time * 2e7])
        names = ["time", "v(x1.p)", "i(vsupply)", "v(X1.Q)"]
        types = ["time", "voltage", "current", "voltage"]
        with tempfile.TemporaryDirectory() as folder:
            for binary in (True, False):
                path = os.path.join(folder, f"round_{binary}.raw")
                write_raw(path, names, types, data, binary=binary)
                raw = read_raw(path)
                note(f"{'binary' if binary else 'ascii'} round trip of {raw.npoints} points")
                np.testing.assert_allclose(raw.time, time, rtol=1e-14)
                np.testing.assert_allclose(raw.vector("x1.p"), data[:, 1], rtol=1e-14)
                np.testing.assert_allclose(raw.current("vsupply"), data[:, 2], rtol=1e-14)
                np.testing.assert_allclose(raw.vector("x1.q"), data[:, 3], rtol=1e-14)

    def test_ambiguous_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "twice.raw")
            data = np.array([[0.0, 1.0, 2.0], [1.0, 1.0, 2.0]])
            write_raw(path, ["time", "v(a)", "A"], ["time", "voltage", "voltage"], data)
            with self.assertRaises(RawFileError):
                read_raw(path).vector("a")


if __name__ == "__main__":
    unittest.main()
