"""Tests of the datasheet's results table"""

import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tools import datasheet_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
ripple,tt range_sel=0,79.5,mV,schematic
ripple,tt range_sel=1,48.8,mV,schematic
ripple,ff_hot range_sel=1,170.0,mV,schematic
ripple,ff_hot range_sel=0,108.0,mV,schematic
trimmed_threshold,tt range_sel=0 sample 1,1.4,%,schematic
trimmed_threshold,tt range_sel=0 sample 2,0.6,%,schematic
"""


class TableTest(unittest.TestCase):
    def values(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return datasheet_table.read_values(handle.name)

    def test_ranges_in_order_whatever_the_file_order(self):
        values = self.values(VALUES)
        ff = [entry for entry in values["ripple"] if entry[0] == "ff_hot"]
        self.assertEqual(datasheet_table.cell_text(ff), "108 / 170")

    def test_samples_give_a_span(self):
        values = self.values(VALUES)
        self.assertEqual(datasheet_table.cell_text(values["trimmed_threshold"]), "0.6 to 1.4")

    def test_one_miss_makes_the_row_unmet(self):
        values = self.values(VALUES)
        self.assertEqual(datasheet_table.status({"max": 160}, values["ripple"]), "not met")
        self.assertEqual(datasheet_table.status({"max": 200}, values["ripple"]), "met")
        self.assertEqual(datasheet_table.status({"min": 50}, values["ripple"]), "not met")
        self.assertEqual(datasheet_table.status({"max": 1}, []), "not measured")

    def test_each_corner_in_its_own_column(self):
        values = self.values(VALUES + "ripple,ff_cold range_sel=0,91.0,mV,schematic\nripple,ff_cold range_sel=1,77.0,mV,schematic\n")
        rows = [{"name": "ripple", "figure": "steady.ripple_mv", "max": 160}]
        text = datasheet_table.table(rows, values)
        cells = [re.sub(r"^(\* )?- ?", "", line.strip()) for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
        header, row = cells[:8], cells[8:]
        self.assertEqual(header[2:6], ["tt", "ss_cold", "ff_hot", "ff_cold"])
        self.assertEqual(row[2:6], ["79.5 / 48.8", "", "108 / 170", "91 / 77"])

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            self.values("row,where,value,unit,netlist\nripple,tt range_sel=0,abc,mV,schematic\n")

    def test_missing_columns_fail(self):
        with self.assertRaises(datasheet_table.TableError):
            self.values("name,value\nripple,3\n")


if __name__ == "__main__":
    unittest.main()
