# ============================================================================
# test_report.py    crossed-corner report from signoff's tables
# ============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossed"))
import report  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| buffer cut-off | at least 300 | 290.5 | Hz | sf_hot | 290.5 | 290.5 | missed on the schematic |
| phase margin | at least 45 | 75.2 | deg | sf_hot | 75.2 | 91.1 | met on the schematic |
"""

CONFIG = """[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.8
temp = 70
"""


class Report(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.config = os.path.join(self.folder, "crossed.toml")
        with open(self.config, "w") as handle:
            handle.write(CONFIG)

    def write(self, text):
        place = os.path.join(self.folder, "sf_hot", "spec")
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, "table.md"), "w") as handle:
            handle.write(text)

    def test_misses_counted_and_listed(self):
        self.write(TABLE)
        text = report.report(self.folder, self.config, ["sf_hot"])
        self.assertIn("1 of 2 not met", text)
        self.assertIn("sf, 1.8 V, 70 C", text)
        self.assertIn("     - buffer cut-off\n     - missed on the schematic", text)

    def test_missing_table_fails(self):
        with self.assertRaises(report.ReportError):
            report.report(self.folder, self.config, ["sf_hot"])

    def test_garbled_row_fails(self):
        self.write(TABLE.replace("| 290.5 | Hz |", "| 290.5 |"))
        with self.assertRaises(report.ReportError):
            report.report(self.folder, self.config, ["sf_hot"])

    def test_unknown_corner_fails(self):
        self.write(TABLE)
        with self.assertRaises(report.ReportError):
            report.report(self.folder, self.config, ["nocorner"])


if __name__ == "__main__":
    unittest.main()
