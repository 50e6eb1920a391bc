# ----------------------------------------------------------------------
# test_record.py    tests of the run record's parsing
# ----------------------------------------------------------------------

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import record  # noqa: E402

HEADER = """* run at ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs
.lib /kit/cornerMOSlv.lib mos_ff
.option seed=1 reltol=1e-4
.temp -40.0
.param vdd=3.465
.param vdd_logic=1.32
.param iref_current=0.0
.include cells.spice
.param vdd=3.3
.param cmpin=0.075
"""


def make_run(folder, bench, name, log, deck=HEADER, post=None):
    run = Path(folder, "spec", bench, name)
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "run.log").write_text(log)
    if post is not None:
        (run / "post.log").write_text(post)
    return run


class Settings(unittest.TestCase):
    def test_corner_and_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "stress", "fast", "")
            # the deck's own parameters after the cells are not signoff's
            self.assertEqual(record.settings(run),
                             "ff, 3.465 V, -40 C, res bcs, cap bcs, hbt bcs, vdd_logic 1.32, iref_current 0.0")

    def test_deck_without_corner_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "stress", "fast", "", deck="HUBCAT stress bench\n.include cells.spice\n")
            with self.assertRaises(record.RecordError):
                record.settings(run)

    def test_missing_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(record.RecordError):
                record.settings(Path(folder))


class Worked(unittest.TestCase):
    def test_figures_and_gmin_stepping(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "bias", "slow", "Note: Starting dynamic gmin stepping\nvbq_v = 0.91\n")
            self.assertTrue(record.worked(run))

    def test_simulator_error(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "e2c", "tt", "vbq_v = 0.84\nError: Transient op failed, timestep too small\n")
            self.assertFalse(record.worked(run))

    def test_post_error(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "stress", "tt", "npn_count = 12\n",
                           post="Error: stress measure failed: stress.raw is missing\n")
            self.assertFalse(record.worked(run))

    def test_time_out_leaves_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            run = make_run(folder, "stress", "tt", "Doing analysis at TEMP = 27\n")
            self.assertFalse(record.worked(run))


class Crossings(unittest.TestCase):
    def test_cases_in_order(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as root:
            for case, log in (("slow_hot", "pm_deg = 84\n"), ("fast_cold", "Error: no convergence\n")):
                make_run(Path(folder, case), "bias", "run", log)
                Path(folder, case, "spec", "table.md").write_text("| Row |\n|---|\n")
            saved, record.ROOT = record.ROOT, Path(root)
            try:
                with redirect_stdout(io.StringIO()):
                    status = record.main(["record.py", folder, "crossings"])
            finally:
                record.ROOT = saved
            self.assertEqual(status, 0)
            text = next(Path(root, "runs").glob("*-crossings.md")).read_text()
            self.assertIn("| fast_cold | bias | ff, 3.465 V", text)
            self.assertLess(text.index("| fast_cold | bias"), text.index("| slow_hot | bias"))
            self.assertRegex(text, r"\| fast_cold \| bias \| [^|]+ \| no \|")
            self.assertRegex(text, r"\| slow_hot \| bias \| [^|]+ \| yes \|")

    def test_folder_without_cases_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()):
                self.assertEqual(record.main(["record.py", folder, "crossings"]), 1)


if __name__ == "__main__":
    unittest.main()
