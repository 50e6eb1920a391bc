# ----------------------------------------------------------------------
# test_plots.py    tests of the datasheet plots' data reading
# ----------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Thresholds(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "plots_mismatch.md").read_text()

    def test_known_errors(self):
        thresholds = plots.record_thresholds(self.text)
        self.assertEqual(sorted(thresholds), ["fast_sample_2", "tt", "tt_sample_1"])
        self.assertAlmostEqual(thresholds["tt_sample_1"][6], 0.160)
        errors = plots.threshold_errors(thresholds)
        self.assertEqual(sorted(errors), ["fast", "tt"])
        # top threshold 10 mV high: step 51.07 mV, error +0.105 LSB at the top
        self.assertEqual(int(np.argmax(np.abs(errors["tt"]))), 6)
        self.assertAlmostEqual(errors["tt"][6], 0.1049, places=3)
        # bottom threshold 10 mV high: step 48.93 mV, error +0.109 LSB at the bottom
        self.assertEqual(int(np.argmax(np.abs(errors["fast"]))), 0)
        self.assertAlmostEqual(errors["fast"][0], 0.1095, places=3)

    def test_nominal_run_is_left_out(self):
        errors = plots.threshold_errors(plots.record_thresholds(self.text))
        self.assertEqual(len(errors["tt"]), 7)

    def test_incomplete_run_fails(self):
        text = self.text.replace("| thresholds | tt_sample_1 | threshold3_mv | 0 |\n", "")
        with self.assertRaises(plots.PlotError):
            plots.record_thresholds(text)

    def test_record_without_thresholds_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.record_thresholds("# mismatch run of 2026-12-22\n")

    def test_no_samples_fails(self):
        nominal = {"tt": np.array([-0.15, -0.1, -0.05, 0, 0.05, 0.1, 0.15])}
        with self.assertRaises(plots.PlotError):
            plots.threshold_errors(nominal)


class TreeResponse(unittest.TestCase):
    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "tree_ac.txt").write_text((CASES / "plots_tree_ac.txt").read_text())
            frequency, gain = plots.read_ac(folder)
        self.assertEqual(len(frequency), 4)
        self.assertAlmostEqual(frequency[2], 1e10)
        self.assertAlmostEqual(gain[3], -38.0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                plots.read_ac(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "tree_ac.txt").write_text(" 1e7 -6.0\n 1e8 nan-ish\n 1e9 -6.1\n")
            with self.assertRaises(measure.MeasureError):
                plots.read_ac(folder)

    def test_corner_of_a_run_folder(self):
        self.assertEqual(plots.corner_of("build/plots/tree/spec/tree/slow"), "slow")


class Settings(unittest.TestCase):
    def test_missing_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.param vdd=3.3\n")
            self.assertAlmostEqual(plots.run_setting(folder, "vdd"), 3.3)
            with self.assertRaises(plots.PlotError):
                plots.run_setting(folder, "vdd_logic")


if __name__ == "__main__":
    unittest.main()
