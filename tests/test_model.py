# ----------------------------------------------------------------------
# test_model.py    known-answer tests of the model bench's measurements
# ----------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Poles(unittest.TestCase):
    frequency = np.geomspace(1e8, 1e11, 61)

    def test_one_pole(self):
        response = 0.5 * model.pole_response(self.frequency, 12e9)
        pole1, pole2, rms = model.fit_poles(self.frequency, response)
        self.assertAlmostEqual(pole1 / 12e9, 1, delta=0.005)
        self.assertEqual(pole2, 0.0)
        self.assertLess(rms, 1e-3)

    def test_two_poles_in_order(self):
        response = 0.49 * model.pole_response(self.frequency, 30e9, 10e9)
        pole1, pole2, _ = model.fit_poles(self.frequency, response)
        self.assertAlmostEqual(pole1 / 10e9, 1, delta=0.01)
        self.assertAlmostEqual(pole2 / 30e9, 1, delta=0.03)

    def test_half_the_bandwidth_is_seen(self):
        narrow, _, _ = model.fit_poles(self.frequency, model.pole_response(self.frequency, 6e9))
        wide, _, _ = model.fit_poles(self.frequency, model.pole_response(self.frequency, 12e9))
        self.assertAlmostEqual(wide / narrow, 2, delta=0.02)

    def test_inverted_response_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_poles(self.frequency, -model.pole_response(self.frequency, 12e9))

    def test_garbled_response_fails(self):
        response = model.pole_response(self.frequency, 12e9)
        response[5] = np.nan
        with self.assertRaises(model.ModelError):
            model.fit_poles(self.frequency, response)
        with self.assertRaises(model.ModelError):
            model.fit_poles(self.frequency[:3], response[:3])


class Regeneration(unittest.TestCase):
    def test_known_time_constant(self):
        tau = 10e-12
        slow = 125e-12 + tau * math.log(4)
        self.assertAlmostEqual(model.regeneration((125e-12, slow), (5e-3, 1.25e-3)), tau, delta=1e-15)

    def test_order_of_the_pairs(self):
        first = model.regeneration((125e-12, 139e-12), (5e-3, 1.25e-3))
        second = model.regeneration((139e-12, 125e-12), (1.25e-3, 5e-3))
        self.assertAlmostEqual(first, second, delta=1e-18)

    def test_twice_the_spread_is_twice_tau(self):
        single = model.regeneration((125e-12, 135e-12), (5e-3, 1.25e-3))
        double = model.regeneration((125e-12, 145e-12), (5e-3, 1.25e-3))
        self.assertAlmostEqual(double / single, 2, delta=1e-9)

    def test_faster_at_the_smaller_overdrive_fails(self):
        with self.assertRaises(model.ModelError):
            model.regeneration((139e-12, 125e-12), (5e-3, 1.25e-3))

    def test_equal_or_negative_overdrives_fail(self):
        with self.assertRaises(model.ModelError):
            model.regeneration((125e-12, 139e-12), (5e-3, 5e-3))
        with self.assertRaises(model.ModelError):
            model.regeneration((125e-12, 139e-12), (5e-3, -1e-3))

    def test_window(self):
        self.assertAlmostEqual(model.window(125e-12, 5e-3, 12.5e-12, 250e-12), 5e-3 * math.exp(-10), delta=1e-12)


class Delay(unittest.TestCase):
    offsets = np.arange(-10e-12, 11e-12, 2e-12)

    def test_flip_between_the_last_taken_and_the_first_missed(self):
        decisions = (self.offsets < 3e-12).astype(int)
        flip, low, high = model.flip_offset(self.offsets, decisions)
        self.assertAlmostEqual(flip, 3e-12, delta=1e-16)
        self.assertAlmostEqual(low, 2e-12, delta=1e-16)
        self.assertAlmostEqual(high, 4e-12, delta=1e-16)

    def test_order_of_the_trials(self):
        decisions = (self.offsets < -5e-12).astype(int)
        flip, _, _ = model.flip_offset(self.offsets[::-1], decisions[::-1])
        self.assertAlmostEqual(flip, -5e-12, delta=1e-16)

    def test_lone_disagreement_moves_one_spacing_at_most(self):
        decisions = (self.offsets < 3e-12).astype(int)
        decisions[8] = 1
        flip, _, _ = model.flip_offset(self.offsets, decisions)
        self.assertLessEqual(abs(flip - 3e-12), 2e-12 + 1e-16)

    def test_unbracketed_or_inverted_trials_fail(self):
        with self.assertRaises(model.ModelError):
            model.flip_offset(self.offsets, np.ones(len(self.offsets), dtype=int))
        with self.assertRaises(model.ModelError):
            model.flip_offset(self.offsets, (self.offsets > 0).astype(int))

    def test_garbled_trials_fail(self):
        with self.assertRaises(model.ModelError):
            model.flip_offset(self.offsets, [1, 0])
        with self.assertRaises(model.ModelError):
            model.flip_offset([0, 1e-12, 5e-12], [1, 1, 0])

    def test_ramp_through_one_pole_lags_by_tau(self):
        tau = 10e-12
        lag = model.filtered_ramp(1 / (2 * math.pi * tau), 0.0, 0.1, 0.0)
        self.assertAlmostEqual(lag, tau, delta=0.3e-12)

    def test_ramp_through_two_poles_lags_by_both(self):
        tau = 10e-12
        pole = 1 / (2 * math.pi * tau)
        self.assertAlmostEqual(model.filtered_ramp(pole, pole, 0.1, 0.0), 2 * tau, delta=1e-12)

    def test_threshold_moves_the_crossing_along_the_ramp(self):
        tau = 10e-12
        pole = 1 / (2 * math.pi * tau)
        # 100 ps from -0.1 to +0.1 V: 2 mV/ps, so 20 mV is 10 ps later
        high = model.filtered_ramp(pole, 0.0, 0.1, 0.02)
        low = model.filtered_ramp(pole, 0.0, 0.1, -0.02)
        self.assertAlmostEqual(high - low, 20e-12, delta=0.3e-12)

    def test_threshold_outside_the_ramp_fails(self):
        with self.assertRaises(model.ModelError):
            model.filtered_ramp(20e9, 0.0, 0.1, 0.15)

    def test_trial_source_orders_its_points(self):
        points = model.trial_source([-20e-12, 0.0, 20e-12])
        times = [point[0] for point in points]
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        self.assertEqual(points[0][1], -model.STEP_LEVEL)
        # second trial: ramp centred 0 ps after the clock crossing at 1.75 ns
        self.assertAlmostEqual(points[5][0], 1.75e-9 - model.STEP_RAMP / 2, delta=1e-16)

    def test_trial_source_overlap_fails(self):
        with self.assertRaises(model.ModelError):
            model.trial_source([150e-12])

    def clock(self, count):
        time = np.arange(0, (count + 1) * 500e-12, 5e-12)
        phase = (time - 250e-12) % 500e-12
        clock = np.where((time >= 250e-12) & (phase < 250e-12), -0.2, 0.2)
        return time, clock

    def test_decisions_read_after_each_edge(self):
        time, clock = self.clock(8)
        wanted = [1, 1, 0, 1, 0, 0]
        bit = np.full(len(time), -0.3)
        for number, value in enumerate(wanted):
            edge = 250e-12 + (model.FIRST_EDGE + number) * 500e-12
            bit[(time > edge + 150e-12) & (time < edge + 500e-12)] = 0.3 if value else -0.3
        self.assertEqual(list(model.trial_decisions(time, clock, bit, len(wanted))), wanted)

    def test_decisions_between_levels_or_past_the_end_fail(self):
        time, clock = self.clock(8)
        with self.assertRaises(model.ModelError):
            model.trial_decisions(time, clock, np.zeros(len(time)), 4)
        with self.assertRaises(model.ModelError):
            model.trial_decisions(time, clock, np.full(len(time), 0.3), 20)


class ComparatorLag(unittest.TestCase):
    pole = 23.45e9
    depths = (0.1, 0.25)

    def flips(self, lag):
        # the same sampling instant for both depths
        return tuple(-model.filtered_ramp(self.pole, self.pole, 0.1, 0.0, depth=depth, lag=lag)
                     for depth in self.depths)

    def test_known_lag(self):
        lag = model.comparator_lag(self.flips(40e-12), self.depths, self.pole, self.pole, 0.0)
        self.assertAlmostEqual(lag, 40e-12, delta=0.2e-12)

    def test_twice_the_lag(self):
        single = model.comparator_lag(self.flips(25e-12), self.depths, self.pole, self.pole, 0.0)
        double = model.comparator_lag(self.flips(50e-12), self.depths, self.pole, self.pole, 0.0)
        self.assertAlmostEqual(double / single, 2, delta=0.02)

    def test_step_lag_grows_with_the_log_of_the_overload(self):
        # a step through one fast pole: lag ln((depth + level) / level)
        lag = 4e-12
        crossings = [model.filtered_ramp(1e14, 0.0, 0.1, 0.0, ramp=2e-12, step=0.02e-12, depth=depth, lag=lag)
                     for depth in (0.1, 0.3)]
        self.assertAlmostEqual(crossings[1] - crossings[0], lag * math.log(2), delta=0.1e-12)

    def test_deeper_ramp_crosses_later(self):
        # -0.3 to +0.1 V over 100 ps crosses zero 25 ps after its centre
        crossing = model.filtered_ramp(1e13, 0.0, 0.1, 0.0, depth=0.3)
        self.assertAlmostEqual(crossing, 25e-12, delta=0.3e-12)

    def test_swapped_flips_fail(self):
        early, late = self.flips(40e-12)
        with self.assertRaises(model.ModelError):
            model.comparator_lag((late, early), self.depths, self.pole, self.pole, 0.0)

    def test_garbled_input_fails(self):
        flips = self.flips(40e-12)
        for bad_flips, bad_depths in (((math.nan, flips[1]), self.depths), (flips, (0.1, 0.1)),
                                      (flips, (0.25, 0.1)), (flips, (-0.1, 0.25))):
            with self.assertRaises(model.ModelError):
                model.comparator_lag(bad_flips, bad_depths, self.pole, self.pole, 0.0)
        with self.assertRaises(model.ModelError):
            model.comparator_lag((flips[0], flips[0] - 1e-9), self.depths, self.pole, self.pole, 0.0)

    def test_trial_source_from_the_depth(self):
        points = model.trial_source([0.0], depth=0.25)
        self.assertEqual(points[0][1], -0.25)
        self.assertEqual(points[2][1], model.STEP_LEVEL)
        self.assertEqual(points[-1][1], -0.25)


class Sweep(unittest.TestCase):
    def write(self, folder, name, scale, vid):
        rows = [" ".join(f"{value:.6e}" for value in [x, v] + [v - 0.05 * k for k in range(7)])
                for x, v in zip(scale, vid)]
        path = Path(folder) / name
        path.write_text("\n".join(rows) + "\n")
        return path

    def test_halves_join_rising(self):
        with tempfile.TemporaryDirectory() as folder:
            up = self.write(folder, "up.txt", [0, 0.002, 0.004], [0, 0.001, 0.002])
            down = self.write(folder, "down.txt", [0, -0.002, -0.004], [0, -0.001, -0.002])
            table = model.joined_sweep(up, down)
        self.assertEqual(list(np.round(table[:, 1] * 1e3, 6)), [-2, -1, 0, 1, 2])

    def test_swapped_halves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            up = self.write(folder, "up.txt", [0, 0.002, 0.004], [0, 0.001, 0.002])
            down = self.write(folder, "down.txt", [0, -0.002, -0.004], [0, -0.001, -0.002])
            with self.assertRaises(model.ModelError):
                model.joined_sweep(down, up)

    def test_garbled_or_missing_half_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            up = self.write(folder, "up.txt", [0, 0.002, 0.004], [0, 0.001, 0.002])
            bad = Path(folder) / "bad.txt"
            bad.write_text("0 0 0 0 0 0 0 0 0\n0.002 nan 0 0 0 0 0 0 0\n")
            with self.assertRaises(model.ModelError):
                model.joined_sweep(up, bad)
            bad.write_text("0 0 0\nwrong line here\n")
            with self.assertRaises(model.ModelError):
                model.joined_sweep(up, bad)
            with self.assertRaises(model.ModelError):
                model.joined_sweep(up, Path(folder) / "none.txt")


class Termination(unittest.TestCase):
    def test_slope_of_the_sweep(self):
        source = np.linspace(-0.24, 0.24, 49)
        self.assertAlmostEqual(model.termination_ratio(source, 1.042 * source + 0.003), 1.042, delta=1e-9)

    def test_inverted_or_open_pins_fail(self):
        source = np.linspace(-0.24, 0.24, 49)
        with self.assertRaises(model.ModelError):
            model.termination_ratio(source, -source)
        with self.assertRaises(model.ModelError):
            model.termination_ratio(source, 2 * source)


class Agreement(unittest.TestCase):
    def test_delta_both_ways(self):
        self.assertAlmostEqual(model.enob_delta(2.9, 2.7), 0.2, delta=1e-12)
        self.assertAlmostEqual(model.enob_delta(2.7, 2.9), 0.2, delta=1e-12)

    def test_missing_enob_fails(self):
        with self.assertRaises(model.ModelError):
            model.enob_delta(None, 2.7)
        with self.assertRaises(model.ModelError):
            model.enob_delta(2.7, float("nan"))

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                model.converter_figures(Path(folder) / "model.txt", 3.3, 1.2)

    def test_source_of_the_record(self):
        source = model.source_of_record(3.135)
        self.assertAlmostEqual(source["apin"], 0.19 * 10 ** (-1 / 20), delta=1e-9)
        self.assertAlmostEqual(source["cm"], 2.935, delta=1e-12)
        self.assertEqual(source["phase_deg"], 17.0)


class Decks(unittest.TestCase):
    def test_cells_out_and_header_in(self):
        text = model.derive(CASES / "model_deck.sp", "HEADER", "NETLIST", model.control("op"),
                            {r"^vsrc\s": ["vsrc in 0 dc 1"]}, root=Path("/project"))
        lines = text.splitlines()
        self.assertEqual(lines[0], "HUBCAT model deck test case")
        self.assertEqual(lines[1:3], [".include HEADER", ".include NETLIST"])
        self.assertNotIn(".subckt term", text.lower())
        self.assertIn(".subckt encoder", text.lower())
        self.assertNotIn(".param vdd=3.3", text)
        self.assertIn(".param fin=1e9", text)
        self.assertIn("vsrc in 0 dc 1", text)
        self.assertNotIn("tran 1p", text)
        self.assertIn("/project/build/rtl/encoder.vvp", text)
        self.assertEqual(text.count(".control"), 1)

    def test_deck_without_control_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "bare.sp"
            deck.write_text("title\nr1 a 0 1k\n.end\n")
            with self.assertRaises(model.ModelError):
                model.derive(deck, "HEADER", "NETLIST", model.control("op"))


if __name__ == "__main__":
    unittest.main()
