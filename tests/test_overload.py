# ----------------------------------------------------------------------
# test_overload.py    known-answer tests of the overload bench measures
# ----------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 968.75e6
OMEGA = 2 * np.pi * FREQUENCY


def grid(stop=4.6e-9, step=0.5e-12):
    return np.arange(1e-9, stop, step)


def delayed(time, source, delay):
    return np.interp(time - delay, time, source)


class Swing(unittest.TestCase):
    def pair(self, time, balance, amplitude, drift=0.0):
        wave = amplitude * np.sin(OMEGA * time)
        return balance + drift + wave, balance + drift - wave

    def test_known_swing(self):
        time = grid()
        swing, number = measure.summing_swing([self.pair(time, 2.31, 0.12)])
        self.assertAlmostEqual(swing, 0.12, delta=1e-3)
        self.assertEqual(number, 0)

    def test_common_mode_sets_the_balance(self):
        # A node held near one side most of the time still counts from the
        # common mode, not from its own mean.
        time = grid()
        clipped = np.clip(np.sin(OMEGA * time) + 0.6, -1, 1)
        first, second = 2.3 - 0.1 * clipped, 2.3 + 0.1 * clipped
        swing, _ = measure.summing_swing([(first, second)])
        self.assertAlmostEqual(swing, 0.1, delta=1e-3)

    def test_common_mode_step_counts(self):
        time = grid()
        first, second = self.pair(time, 2.31, 0.05)
        step = np.where(time > 3e-9, 0.08, 0.0)
        swing, _ = measure.summing_swing([(first + step, second + step)])
        mean_step = np.mean(step)
        self.assertAlmostEqual(swing, 0.05 + 0.08 - mean_step, delta=2e-3)

    def test_worst_slice_in_both_orders(self):
        time = grid()
        small, large = self.pair(time, 2.31, 0.08), self.pair(time, 2.1, 0.16)
        swing, number = measure.summing_swing([small, large])
        self.assertAlmostEqual(swing, 0.16, delta=1e-3)
        self.assertEqual(number, 1)
        swing, number = measure.summing_swing([large, small])
        self.assertAlmostEqual(swing, 0.16, delta=1e-3)
        self.assertEqual(number, 0)

    def test_nothing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.summing_swing([])


class Delays(unittest.TestCase):
    def test_known_delay_both_directions(self):
        time = grid()
        source = np.sin(OMEGA * time)
        output = 0.3 * np.tanh(5 * delayed(time, source, 40e-12))
        for rising in (True, False):
            delays = measure.crossing_delays(time, source, output, rising, after=1.5e-9)
            self.assertGreaterEqual(len(delays), 3)
            self.assertTrue(np.allclose(delays, 40e-12, atol=0.5e-12))

    def test_inverted_output_fails(self):
        time = grid()
        source = np.sin(OMEGA * time)
        with self.assertRaises(measure.MeasureError):
            measure.crossing_delays(time, source, -delayed(time, source, 40e-12), True, after=1.5e-9)

    def test_output_that_never_crosses_fails(self):
        time = grid()
        source = np.sin(OMEGA * time)
        with self.assertRaises(measure.MeasureError):
            measure.crossing_delays(time, source, 0.2 + 0.0 * source, True, after=1.5e-9)

    def outer(self, time, deep, shallow):
        """An outer slice whose input crosses its threshold falling after the
        deep overdrive and rising after the shallow one, with its own delay
        for each direction."""
        source = np.sin(OMEGA * time)
        falling = delayed(time, source, deep)
        rising = delayed(time, source, shallow)
        # each half of the output follows the delay of the crossing it makes
        slope = np.gradient(source, time)
        output = np.where(delayed(time, slope, (deep + shallow) / 2) < 0, falling, rising)
        return source, output

    def test_deep_and_shallow_are_not_swapped(self):
        time = grid()
        source, output = self.outer(time, 45e-12, 40e-12)
        centre = np.sin(OMEGA * time + 1.0)
        delays = measure.overload_delays(time, source, output, centre, delayed(time, centre, 42e-12))
        self.assertAlmostEqual(delays["deep"], 45e-12, delta=0.5e-12)
        self.assertAlmostEqual(delays["shallow"], 40e-12, delta=0.5e-12)
        self.assertAlmostEqual(delays["centre_rise"], 42e-12, delta=0.5e-12)
        self.assertAlmostEqual(delays["centre_fall"], 42e-12, delta=0.5e-12)

    def test_late_start_excludes_crossings(self):
        time = grid()
        source = np.sin(OMEGA * time)
        output = delayed(time, source, 40e-12)
        with self.assertRaises(measure.MeasureError):
            measure.crossing_delays(time, source, output, True, after=time[-1])


class Post(unittest.TestCase):
    def table(self, swings, deep=45e-12, shallow=40e-12, centre=42e-12):
        time = grid()
        source = np.sin(OMEGA * time)
        slope = np.gradient(source, time)
        outer = np.where(delayed(time, slope, (deep + shallow) / 2) < 0,
                         delayed(time, source, deep), delayed(time, source, shallow))
        columns = [time]
        for number, swing in enumerate(swings):
            wave = swing * np.tanh(4 * source)
            if number == 0:
                columns += [2.3 - wave, 2.3 + wave, 0.17 * source, 0.28 * outer]
            elif number == 3:
                columns += [2.3 - wave, 2.3 + wave, 0.17 * source, 0.28 * delayed(time, source, centre)]
            else:
                columns += [2.3 - wave, 2.3 + wave, 0.17 * source, 0.28 * delayed(time, source, 41e-12)]
        return "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in np.column_stack(columns))

    def post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, "overload.txt").write_text(text)
            os.environ["SIGNOFF_DIR"] = folder
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = measure.main(["measure.py", "overload"])
        return status, out.getvalue()

    def test_known_figures(self):
        swings = [0.12, 0.1, 0.1, 0.09, 0.1, 0.15, 0.1]
        status, out = self.post(self.table(swings))
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        tanh = np.tanh(4.0)
        self.assertAlmostEqual(float(figures["swing_max_v"]), 0.15 * tanh, delta=2e-3)
        self.assertIn("slice 5", out)
        self.assertAlmostEqual(float(figures["delay_deep_ps"]), 45, delta=0.5)
        self.assertAlmostEqual(float(figures["delay_shallow_ps"]), 40, delta=0.5)
        self.assertAlmostEqual(float(figures["delay_centre_rise_ps"]), 42, delta=0.5)
        self.assertAlmostEqual(float(figures["delay_spread_ps"]), 5, delta=0.5)

    def test_spread_when_the_centre_is_slowest(self):
        status, out = self.post(self.table([0.1] * 7, deep=41e-12, shallow=39e-12, centre=47e-12))
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["delay_spread_ps"]), 8, delta=0.5)

    def test_missing_file_fails(self):
        status, out = self.post(None)
        self.assertEqual(status, 1)
        self.assertNotIn("swing_max_v", out)

    def test_garbled_file_fails(self):
        status, out = self.post((CASES / "overload_garbled.txt").read_text())
        self.assertEqual(status, 1)
        self.assertNotIn("delay_spread_ps", out)

    def test_missing_columns_fail(self):
        text = "".join(" ".join(line.split()[:-4]) + "\n" for line in self.table([0.1] * 7).splitlines())
        status, out = self.post(text)
        self.assertEqual(status, 1)
        self.assertNotIn("swing_max_v", out)

    def test_short_record_fails(self):
        lines = self.table([0.1] * 7).splitlines()
        status, out = self.post("\n".join(lines[:1200]) + "\n")
        self.assertEqual(status, 1)
        self.assertNotIn("swing_max_v", out)


if __name__ == "__main__":
    unittest.main()
