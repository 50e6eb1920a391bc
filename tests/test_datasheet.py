# ----------------------------------------------------------------------
# test_datasheet.py    tests of the datasheet's table and record reading
# ----------------------------------------------------------------------

import subprocess
import sys
import tempfile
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

    def test_row_that_left_pending_says_so(self):
        self.reasons.pop("hubcat:spec:threshold_lsb")
        self.reasons.pop("hubcat:spec:bias_stability")
        entries = self.entries()
        self.assertEqual(entries["bias_stability"]["reason"], "no longer in signoff/pending")
        reason = entries["threshold_lsb"]["reason"]
        self.assertTrue(reason.startswith("no longer in signoff/pending; 47.332 to 52.956 mV"), reason)
        self.assertIn("mismatch run of 2026-12-23", reason)

    def test_met_row_pending_now_carries_its_reason(self):
        self.reasons["hubcat:spec:tree_bw"] = "the tree bench lost its operating point"
        entry = self.entries()["tree_bw"]
        self.assertEqual((entry["status"], entry["reason"]), ("met", "the tree bench lost its operating point"))

    def test_rows_added_since_the_run(self):
        self.reasons["hubcat:spec:e2c_delay"] = "the output stage is slow"
        later = [spec for spec in self.specs if spec["name"] in ("e2c_delay", "power")]
        found = datasheet.results(self.rows, [spec for spec in self.specs if spec not in later], self.benches,
                                  self.reasons, later, self.benches)
        entries = {entry["name"]: entry for entry in found}
        self.assertEqual([entry["name"] for entry in found][-2:], [spec["name"] for spec in later])
        self.assertEqual(entries["e2c_delay"]["status"], "added since")
        self.assertEqual(entries["e2c_delay"]["reason"], "the output stage is slow")
        self.assertEqual(entries["power"]["reason"], "not in signoff/pending now")
        self.assertEqual(entries["power"]["limit"], "at most 350")
        self.assertEqual(entries["power"]["source"], "extracted slice")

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
        rows, run, commit = datasheet.table_origin(CASES / "datasheet_record.md", "4567def")
        self.assertEqual((run, commit), ("the corners run of 2026-12-22, commit 0123abc", "0123abc"))
        self.assertEqual([row["Worst"] for row in rows], ["-66.31"])

    def test_table_of_a_named_commit(self):
        rows, run, commit = datasheet.table_origin(CASES / "datasheet_table.md", "4567def")
        self.assertEqual((run, commit), ("the sign-off run of commit 4567def", "4567def"))
        self.assertEqual(len(rows), 4)

    def test_view(self):
        self.assertEqual(datasheet.record_view(
            "# corners run\n\nMade by `make corners` on commit 0123abc by benches/record.py. The slice\n"
            "instances are its extraction (make extract) and every other block is its schematic.\n\n## 1 Rows\n"),
            "extracted slice")
        self.assertEqual(datasheet.record_view("# mismatch run\n\nMade by `make mismatch` on commit 0123abc, from "
                                               "the schematic, by benches/record.py.\n"), "schematic")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_view(self.text)

    def test_commit(self):
        self.assertEqual(datasheet.record_commit(self.text), "0123abc")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_commit("# corners run\n\n## 1 Rows\n")

    def test_record_without_figures_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.record_figures(self.text.split("## 3")[0], "convert", "aperture_ps")


class History(unittest.TestCase):
    """Comparisons with an earlier commit, in a repository of two commits made here."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "slice.sp").write_text("r1 a b 1k\n")
        (self.root / "other.sp").write_text("r2 a b 1k\n")
        self.git("init", "-q")
        self.git("add", ".")
        self.git("commit", "-q", "-m", "first")
        self.first = self.git("rev-parse", "HEAD")
        (self.root / "other.sp").write_text("r2 a b 2k\n")
        self.git("commit", "-q", "-a", "-m", "second")

    def tearDown(self):
        self.folder.cleanup()

    def git(self, *words):
        return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.org", *words],
                              cwd=self.root, check=True, capture_output=True, text=True).stdout.strip()

    def revised(self, commit):
        return datasheet.slice_revised_since(commit, self.root, ["slice.sp"])

    def test_slice_unchanged_since(self):
        self.assertFalse(self.revised(self.first))
        self.assertFalse(self.revised(self.first[:7] + "-dirty"))

    def test_slice_changed_since(self):
        (self.root / "slice.sp").write_text("r1 a b 2k\n")
        self.git("commit", "-q", "-a", "-m", "third")
        self.assertTrue(self.revised(self.first))
        self.assertFalse(self.revised("HEAD"))

    def test_unknown_commit_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.revised("0000000")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.is_checkout("nokit", self.root)

    def test_file_at_a_commit(self):
        self.assertEqual(datasheet.git_text(self.first, "other.sp", self.root), "r2 a b 1k\n")
        self.assertFalse(datasheet.is_checkout(self.first, self.root))
        self.assertTrue(datasheet.is_checkout(self.git("rev-parse", "--short", "HEAD") + "-dirty", self.root))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.git_text(self.first, "missing.sp", self.root)


if __name__ == "__main__":
    unittest.main()
