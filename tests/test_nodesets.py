# ----------------------------------------------------------------------
# test_nodesets.py    bench nodeset generator
# ----------------------------------------------------------------------

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import nodesets  # noqa: E402


def evaluate(expression, vdd):
    ns_s = (vdd - 3.3) / 0.165
    return eval(expression.strip("{}").replace("ns_s", repr(ns_s)))


class Expression(unittest.TestCase):
    def test_meets_every_corner(self):
        values = {"slow": 2.1, "tt": 2.3, "fast": 2.38}
        expression = nodesets.expression(values)
        for corner, vdd in (("slow", 3.135), ("tt", 3.3), ("fast", 3.465)):
            self.assertAlmostEqual(evaluate(expression, vdd), values[corner], places=5)

    def test_corners_are_not_swapped(self):
        expression = nodesets.expression({"slow": 1.0, "tt": 2.0, "fast": 4.0})
        self.assertAlmostEqual(evaluate(expression, 3.465), 4.0, places=5)
        self.assertAlmostEqual(evaluate(expression, 3.135), 1.0, places=5)


class Inputs(unittest.TestCase):
    def test_folder_without_run_fails(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as work:
            with self.assertRaises(nodesets.NodesetError):
                nodesets.solve("convert", folder, work)

    def test_wrong_arguments_fail(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(nodesets.main(["nodesets.py", "one"]), 2)
            self.assertEqual(nodesets.main(["nodesets.py", "power", "a", "b", "c", "out.sp"]), 2)
            self.assertEqual(nodesets.main(["nodesets.py", "thresholds", "a", "b", "c", "out.sp"]), 2)

    def test_unnamed_and_held_nodes_are_left_out(self):
        self.assertTrue(nodesets.named("xdut.xfront.xs0.xpre_suma", "convert"))
        self.assertFalse(nodesets.named("xdut.xfront.xs0.emitter___", "convert"))
        self.assertFalse(nodesets.named("xdut.xfront.xs2.net_61_86_235_02", "convert"))
        self.assertFalse(nodesets.named("xdut.b3p", "convert"))


if __name__ == "__main__":
    unittest.main()
