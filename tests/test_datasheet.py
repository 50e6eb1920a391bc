# ----------------------------------------------------------------------
# test_datasheet.py    tests of the datasheet's table and record reading
# ----------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PENDING = """hubcat:spec:bias_stability   compensation still open
hubcat:spec:threshold_lsb    the nominal sweep lost its operating point
model                        not built yet
"""


class Table(unittest.TestCase):
    def test_rows(self):
        rows = datasheet.parse_table((CASES / "datasheet_table.md").read_text())
        self.assertEqual(len(rows), 4)
        self.assertEqual(rows[0]["Worst"], "17.13")
        self.assertEqual(rows[0]["Where"], "fast")
        self.assertEqual(rows[2]["Worst"], "")
        self.assertEqual(rows[3]["Status"], "missed on the schematic (stretch)")

    def test_missing_cell_fails(self):
        text = (CASES / "datasheet_table.md").read_text().replace("| 17.13 | GHz |", "| GHz |")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_table(text)

    def test_other_header_fails(self):
        text = (CASES / "datasheet_table.md").read_text().replace("| Worst |", "| Value |")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_table(text)

    def test_empty_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_table("")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.table_origin(CASES / "no_such_table.md")


class Results(unittest.TestCase):
    def setUp(self):
        self.rows = datasheet.parse_table((CASES / "datasheet_table.md").read_text())
        self.specs, self.benches = datasheet.load_config()
        self.reasons = datasheet.pending_reasons(PENDING)

    def entries(self):
        found = datasheet.results(self.rows, self.specs, self.benches, self.reasons)
        return {entry["name"]: entry for entry in found}

    def test_met_row(self):
        entry = self.entries()["tree_bw"]
        self.assertEqual((entry["status"], entry["worst"], entry["where"]), ("met", "17.13", "fast"))
        self.assertEqual(entry["source"], "extracted slice")
        self.assertNotIn("reason", entry)

    def test_unmet_rows_carry_their_pending_reason(self):
        entries = self.entries()
        self.assertEqual(entries["bias_stability"]["status"], "missed")
        self.assertEqual(entries["bias_stability"]["reason"], "compensation still open")
        self.assertEqual(entries["bias_stability"]["source"], "schematic")
        self.assertEqual(entries["threshold_lsb"]["status"], "not measured")
        self.assertEqual(entries["threshold_lsb"]["reason"], "the nominal sweep lost its operating point")

    def test_stretch_row(self):
        entry = self.entries()["enob_stretch"]
        self.assertTrue(entry["stretch"])
        self.assertEqual(entry["status"], "missed")
        self.assertEqual(entry["reason"], "stretch row, which gates nothing")

    def test_row_not_in_the_table(self):
        entry = self.entries()["power"]
        self.assertEqual(entry["status"], "not in this run")
        self.assertEqual(entry["limit"], "at most 350")
        self.assertEqual(entry["reason"], "the run did not include this row")

    def test_unknown_row_fails(self):
        self.rows[0]["Row"] = "a row of another design"
        with self.assertRaises(datasheet.DatasheetError):
            self.entries()

    def test_unknown_status_fails(self):
        self.rows[0]["Status"] = "passed"
        with self.assertRaises(datasheet.DatasheetError):
            self.entries()


class Citations(unittest.TestCase):
    def test_record_named_by_title(self):
        self.assertEqual(datasheet.cite_records("0.23 V (runs/2026-12-22-corners.md, schematic)"),
                         "0.23 V (corners run of 2026-12-22, schematic)")
        self.assertEqual(datasheet.cite_records("see runs/2026-12-22-operating-point-attempts.md"),
                         "see Operating-point attempts, 2026-12-22")

    def test_missing_record_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.cite_records("see runs/2026-12-22-no-such-run.md")


class Sources(unittest.TestCase):
    def test_benches(self):
        _, benches = datasheet.load_config()
        self.assertEqual(datasheet.bench_source(benches["tree"]), "extracted slice")
        self.assertEqual(datasheet.bench_source(benches["thresholds"]), "extracted slice")
        self.assertEqual(datasheet.bench_source(benches["preamp"]), "schematic")
        self.assertEqual(datasheet.bench_source(benches["bias"]), "schematic")
        self.assertEqual(datasheet.bench_source(benches["logic"]), "RTL")
        self.assertEqual(datasheet.bench_source(None), "bench not built")


class Records(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "datasheet_record.md").read_text()

    def test_figures_by_corner(self):
        self.assertEqual(datasheet.record_figures(self.text, "convert", "aperture_ps"),
                         {"tt": -41.5, "slow": -45.0, "fast": -48.5})
        self.assertEqual(datasheet.record_figures(self.text, "power", "total_mw"), {"tt": 285.23})

    def test_missing_figure_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_figures(self.text, "power", "analog_mw")

    def test_origin(self):
        self.assertEqual(datasheet.record_origin(self.text), "corners run of 2026-12-22, commit 0123abc")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_origin("## 1 Rows\n")

    def test_table_of_a_record(self):
        rows, run = datasheet.table_origin(CASES / "datasheet_record.md")
        self.assertEqual(run, "the corners run of 2026-12-22, commit 0123abc")
        self.assertEqual([row["Worst"] for row in rows], ["-66.31"])

    def test_record_without_figures_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_figures(self.text.split("## 3")[0], "convert", "aperture_ps")


if __name__ == "__main__":
    unittest.main()
