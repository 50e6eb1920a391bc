# ----------------------------------------------------------------------
# test_extraction.py    tests of the slice's simulation netlist
# ----------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extracted  # noqa: E402

SCHEMATIC = """.subckt pair INP INN COLA COLB E VSS
XQA1 COLA INP E VSS npn13G2 Nx=1 selft=0
XQA2 COLA INP E VSS npn13G2 Nx=3 selft=0
XQB1 COLB INN E VSS npn13G2 Nx=2 selft=0
.ends pair
.subckt slice INP INN COLA COLB VSS
xpre INP INN COLA COLB tail VSS pair
.ends slice
"""

MAGIC = """.subckt slice INP INN COLA COLB VSS
X0 COLA INP tail VSS npn13g2 nx=4
X1 COLB INN tail VSS npn13g2 nx=2
X2 COLA INN VSS rppd l=2u w=1u b=0
C0 COLA COLB 5.0e-16
C1 COLA body_a 2.0e-16
C2 INP INN 3.0e-17
C3 INN 0 1.0e-16
Rfloat0 body_a 0 1e15
.ends slice
"""


class Extraction(unittest.TestCase):
    def setUp(self):
        folder = Path(tempfile.mkdtemp())
        self.schematic = folder / "slice.sp"
        self.schematic.write_text(SCHEMATIC)

    def test_merged_units_split_back(self):
        text, split = extracted.convert(MAGIC, extracted.units_in_parallel(self.schematic))
        self.assertEqual(split, 1)
        lines = [line for line in text.splitlines() if "npn13g2" in line]
        self.assertEqual(len(lines), 3)
        self.assertIn("Xpre_XQA1 COLA INP tail VSS npn13g2 nx=1 selft=0", lines)
        self.assertIn("Xpre_XQA2 COLA INP tail VSS npn13g2 nx=3 selft=0", lines)
        self.assertTrue(all("selft=0" in line for line in lines))

    def test_unequal_size_is_not_split(self):
        text, split = extracted.convert(MAGIC.replace("nx=4", "nx=5"), extracted.units_in_parallel(self.schematic))
        self.assertEqual(split, 0)
        self.assertIn("X0 COLA INP tail VSS npn13g2 nx=5 selft=0", text)

    def test_bodies_and_small_couplings_go_to_ground(self):
        text, bodies = extracted.reduced(MAGIC)
        self.assertEqual(bodies, 1)
        self.assertNotIn("Rfloat", text)
        self.assertNotIn("body_a 0", text)
        capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
        self.assertAlmostEqual(capacitors[("COLA", "COLB")], 5.0e-16)
        self.assertAlmostEqual(capacitors[("COLA", "VSS")], 2.0e-16)
        self.assertAlmostEqual(capacitors[("INP", "VSS")], 3.0e-17)
        self.assertAlmostEqual(capacitors[("INN", "VSS")], 1.3e-16)
        self.assertLess(text.index("Cc0"), text.index(".ends"))

    def test_missing_ends_fails(self):
        with self.assertRaises(ValueError):
            extracted.reduced(MAGIC.replace(".ends slice\n", ""))


if __name__ == "__main__":
    unittest.main()
