# ----------------------------------------------------------------------
# test_mismatch.py    device groups and sample reading of make mismatch
# ----------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

PREAMP = """.subckt preamp INP INN VSS
XQSP1    cola     INP      esigp    VSS      npn13G2 Nx=1 selft=0     ; signal
XQRN1    cola     REFN     erefn    VSS      npn13G2 Nx=1 selft=0
XRLA1    VCC      loada1   VSS      rppd w=1u l=1u b=0
XCC      IREF VSS cap_cmim w=36u l=36u
.ends preamp
"""


class Groups(unittest.TestCase):
    def test_only_the_kept_group_draws(self):
        lines = mismatch.switch_off(PREAMP, "preamp", "signal pair").splitlines()
        self.assertNotIn("mm_ok", lines[1])
        self.assertIn("; signal", lines[1])
        self.assertTrue(lines[2].endswith("mm_ok=0"))
        self.assertTrue(lines[3].endswith("mm_ok=0"))
        self.assertNotIn("mm_ok", lines[4])

    def test_nominal_switches_every_draw_off(self):
        text = mismatch.switch_off(PREAMP, "preamp", None)
        self.assertEqual(text.count("mm_ok=0"), 3)

    def test_other_cell_has_no_group(self):
        text = mismatch.switch_off(PREAMP, "clkbuf", "signal pair")
        self.assertEqual(text.count("mm_ok=0"), 3)


class Samples(unittest.TestCase):
    def write(self, folder, sample, count=7):
        run = Path(folder) / "spec" / "thresholds" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text("".join(f"threshold{k}_mv = {50.0 * (k - 3) + sample}\n"
                                                    for k in range(count)))

    def test_reads_each_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1)
            self.write(folder, 2)
            table = mismatch.read_thresholds(Path(folder), 2)
            self.assertEqual(table.shape, (2, 7))
            self.assertEqual(table[1, 0], -148.0)
            self.assertEqual(table[0, 6], 151.0)

    def test_missing_threshold_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1, count=6)
            with self.assertRaises(SystemExit):
                mismatch.read_thresholds(Path(folder), 1)

    def test_lost_samples_are_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1)
            self.write(folder, 3)
            self.assertEqual(mismatch.read_thresholds(Path(folder), 5).shape, (2, 7))

    def test_fewer_than_two_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1)
            with self.assertRaises(SystemExit):
                mismatch.read_thresholds(Path(folder), 5)


if __name__ == "__main__":
    unittest.main()
