"""Layout rule script tests"""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
FIGURE = re.compile(r"^layout_rules\.([a-z0-9_]+) = (\d+)$")
PLACE = re.compile(r"^([a-z0-9_]+) violation at \((\S+), (\S+)\) to \((\S+), (\S+)\) um$")

# GDS layers as listed in the kit's layer properties, written out to check the script's lookup
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

RULE_NAMES = ["lu_b"] + [f"wide_space_metal{number}" for number in range(1, 6)] + \
    [f"very_wide_space_metal{number}" for number in range(1, 6)] + ["wide_space_topmetal2"]
FIGURE_NAMES = [f"{name}_violations" for name in RULE_NAMES] + ["violations"]


def note(message):
    print(f"  .. {message}", file=sys.stderr, flush=True)


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def write_gds(path, shapes, child_shapes=(), child_offset=(0.0, 0.0), options=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for source, box in shapes:
        top.shapes(layout.layer(*source)).insert(db.DBox(*box))

    # Place a child cell to check that the hierarchy is flattened
    if child_shapes:
        child = layout.create_cell("CHILD")
        for source, box in child_shapes:
            child.shapes(layout.layer(*source)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*child_offset)))
    layout.write(str(path), options or db.SaveLayoutOptions())
    return path


class LayoutRulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def run_rules(self, *arguments, environment=None):
        run = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                             capture_output=True, text=True, check=False,
                             env=environment or os.environ.copy())
        figures, places = {}, []
        for line in run.stdout.splitlines():
            figure, where = FIGURE.match(line), PLACE.match(line)
            if figure:
                figures[figure.group(1)] = int(figure.group(2))
            elif where:
                places.append((where.group(1), *(float(value) for value in where.groups()[1:])))
            else:
                raise AssertionError(f"unexpected output line {line!r}")
        counted = f"{figures['violations']} violations" if "violations" in figures else "no counts"
        note(f"exit {run.returncode}, {counted}, places {places}")
        return run, figures, places

    def check_layout(self, shapes, **child):
        run, figures, places = self.run_rules(write_gds(self.path / "case.gds", shapes, **child))
        self.assertEqual(sorted(figures), sorted(FIGURE_NAMES), run.stderr)
        self.assertEqual(figures["violations"], sum(figures[f"{name}_violations"] for name in RULE_NAMES))
        self.assertEqual(run.returncode, 1 if figures["violations"] else 0)
        return figures, places

    def assert_only(self, figures, name, count):
        for other in RULE_NAMES:
            self.assertEqual(figures[f"{other}_violations"], count if other == name else 0, other)

    def assert_box(self, place, name, box):
        self.assertEqual(place[0], name)
        for got, expected in zip(place[1:], box):
            self.assertAlmostEqual(got, expected, places=3)

    def test_clean_layout(self):
        """A tied N+ area, well taps and wide lines at their limits pass"""
        shapes = tie(0, 0, 2, 2) + [(ACTIV, (10, 0, 20, 2))]

        # Add a well with a P+ area and an N+ tap, neither of them checked
        shapes += [(NWELL, (30, -5, 60, 10)), (ACTIV, (35, 0, 37, 2)), (PSD, (35, 0, 37, 2)),
                   (ACTIV, (40, 0, 42, 2))]

        # Add an active area under nSD:block, which is neither N+ nor P+
        shapes += [(ACTIV, (100, 0, 102, 2)), (NSD_BLOCK, (99, -1, 103, 3))]

        # Add wide lines at exactly their limit spaces
        shapes += [(METAL1, (0, 20, 5, 20.5)), (METAL1, (0, 20.72, 5, 20.92)),
                   (METAL2, (0, 30, 12, 42)), (METAL2, (0, 42.6, 12, 54.6)),
                   (TOPMETAL2, (0, 60, 6, 120)), (TOPMETAL2, (11, 60, 13, 120))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, None, 0)
        self.assertEqual(places, [])

    def test_narrow_lines_at_narrow_space(self):
        """Lines no wider than the limit may keep the minimum space"""
        shapes = [(METAL1, (0, 0, 10, 0.3)), (METAL1, (0, 0.48, 10, 0.78)),
                  (METAL2, (0, 10, 10, 10.39)), (METAL2, (0, 10.6, 10, 10.99)),
                  (METAL3, (0, 20, 30, 30)), (METAL3, (0, 30.24, 30, 40)),
                  (TOPMETAL2, (0, 50, 5, 150)), (TOPMETAL2, (7, 50, 12, 150))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, None, 0)

    def test_lu_b_far_area(self):
        """An N+ area 25 um from the only tie is one LU.b violation"""
        well_pplus = [(NWELL, (26, 5, 32, 11)), (ACTIV, (28, 7, 30, 9)), (PSD, (28, 7, 30, 9))]
        figures, places = self.check_layout(tie(0, 0, 2, 2) + well_pplus,
                                            child_shapes=[(ACTIV, (0, 0, 2, 2))], child_offset=(27.0, 0.0))
        self.assert_only(figures, "lu_b", 1)
        self.assert_box(places[0], "lu_b", (27, 0, 29, 2))

    def test_lu_b_limit(self):
        """N+ up to 20 um from a tie passes and the part beyond is flagged"""
        shapes = tie(0, 0, 2, 2) + [(ACTIV, (12, 0, 21.99, 2)), (ACTIV, (-20, 0, -15, 2)),
                                    (ACTIV, (0, 12, 2, 22.5))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "lu_b", 1)
        self.assert_box(places[0], "lu_b", (0, 22, 2, 22.5))

    def test_lu_b_diagonal(self):
        """N+ 20.8 um off a tie corner is flagged, which an octagon sizing would miss"""
        shapes = tie(0, 0, 2, 2) + [(ACTIV, (14, 14, 16, 16)), (ACTIV, (21.2, 9.95, 21.4, 10.15))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "lu_b", 1)
        self.assert_box(places[0], "lu_b", (21.2, 9.95, 21.4, 10.15))

    def test_metal1_wide_space(self):
        """Metal1 needs 0.22 um beside a line wider than 0.3 um over more than 1 um"""
        shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.71, 5, 0.91)),
                  (METAL1, (0, 10, 5, 10.5)), (METAL1, (0, 10.72, 5, 10.92)),
                  (METAL1, (0, 20, 5, 20.3)), (METAL1, (0, 20.51, 5, 20.71)),
                  (METAL1, (0, 30, 5, 30.5)), (METAL1, (0, 30.71, 1, 30.91))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "wide_space_metal1", 1)
        self.assert_box(places[0], "wide_space_metal1", (0, 0.5, 5, 0.71))

    def test_metal3_wide_space(self):
        """Metal3 needs 0.24 um beside a line wider than 0.39 um, notches included"""
        shapes = [(METAL3, (20, 0, 21, 5)), (METAL3, (21.23, 0, 22.23, 5)), (METAL3, (20, 0, 22.23, 1)),
                  (METAL3, (0, 10, 5, 10.4)), (METAL3, (0, 10.64, 5, 10.84)),
                  (METAL3, (0, 20, 5, 20.39)), (METAL3, (0, 20.62, 5, 20.82))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "wide_space_metal3", 1)
        self.assert_box(places[0], "wide_space_metal3", (21, 1, 21.23, 5))

    def test_very_wide_space(self):
        """Metal2 needs 0.6 um where both width and run pass 10 um"""
        shapes = [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.5, 12, 24.5)),
                  (METAL2, (30, 0, 42, 12)), (METAL2, (30, 12.6, 42, 24.6)),
                  (METAL2, (60, 0, 72, 10)), (METAL2, (60, 10.5, 72, 20.5)),
                  (METAL2, (90, 0, 102, 12)), (METAL2, (92, 12.5, 104, 24.5))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "very_wide_space_metal2", 1)
        self.assert_box(places[0], "very_wide_space_metal2", (0, 12, 12, 12.5))

    def test_topmetal2_wide_space(self):
        """TopMetal2 needs 5 um beside a line wider than 5 um over more than 50 um"""
        shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 12.9, 60)),
                  (TOPMETAL2, (30, 0, 36, 60)), (TOPMETAL2, (41, 0, 43, 60)),
                  (TOPMETAL2, (60, 0, 66, 60)), (TOPMETAL2, (70.9, 0, 72.9, 50))]
        figures, places = self.check_layout(shapes)
        self.assert_only(figures, "wide_space_topmetal2", 1)
        self.assert_box(places[0], "wide_space_topmetal2", (6, 0, 10.9, 60))

    def assert_refused(self, *arguments, environment=None):
        run, figures, places = self.run_rules(*arguments, environment=environment)
        self.assertEqual(run.returncode, 2)
        self.assertEqual(figures, {})
        self.assertIn("layout_rules:", run.stderr)

    def test_missing_file(self):
        """A missing layout exits with status 2"""
        self.assert_refused(self.path / "absent.gds")

    def test_garbled_file(self):
        """Text, OASIS and a cut-off GDS exit with status 2"""
        text = self.path / "text.gds"
        text.write_text("this is not a layout\n")
        self.assert_refused(text)

        oasis = db.SaveLayoutOptions()
        oasis.format = "OASIS"
        self.assert_refused(write_gds(self.path / "oasis.gds", tie(0, 0, 2, 2), options=oasis))

        whole = write_gds(self.path / "whole.gds", tie(0, 0, 2, 2)).read_bytes()
        cut = self.path / "cut.gds"
        cut.write_bytes(whole[:len(whole) // 2])
        self.assert_refused(cut)

    def test_cell_choice(self):
        """A wrong cell name, or two top cells and no name, exit with status 2"""
        case = write_gds(self.path / "case.gds", tie(0, 0, 2, 2))
        self.assert_refused(case, "--cell", "NOSUCHCELL")

        layout = db.Layout()
        layout.read(str(case))
        layout.create_cell("SPARE")
        layout.write(str(case))
        self.assert_refused(case)
        run, figures, places = self.run_rules(case, "--cell", "TOP")
        self.assertEqual((run.returncode, figures["violations"]), (0, 0))

    def test_kit_layer_missing(self):
        """A kit without one of the needed layers exits with status 2"""
        properties = self.path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
        properties.parent.mkdir(parents=True)
        properties.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                              "<source>1/0</source></properties></layer-properties>\n")
        environment = dict(os.environ, PDK_ROOT=str(self.path / "pdk"))
        self.assert_refused(write_gds(self.path / "case.gds", tie(0, 0, 2, 2)), environment=environment)


if __name__ == "__main__":
    unittest.main()
