# ----------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measurements
# ----------------------------------------------------------------------

import io
import math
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


class Quantizer(unittest.TestCase):
    def test_thresholds_at_whole_lsb(self):
        step = 0.05
        vid = [-0.151, -0.149, -0.051, -0.001, 0.001, 0.049, 0.149, 0.151, 0.4, -0.4]
        self.assertEqual(list(measure.ideal_codes(vid, step)), [0, 1, 2, 3, 4, 4, 6, 7, 7, 0])

    def test_lsb_follows_vcc(self):
        self.assertAlmostEqual(measure.lsb(3.465), 0.0525, places=6)
        self.assertAlmostEqual(measure.lsb(3.135), 0.0475, places=6)

    def test_gray(self):
        gray = [0, 1, 3, 2, 6, 7, 5, 4]
        self.assertEqual(list(measure.gray_to_binary(gray)), list(range(8)))


class Enob(unittest.TestCase):
    def sine(self, amplitude, noise_rms, seed=7):
        phase = 2 * np.pi * 31 * np.arange(64) / 64 + 0.4
        rng = np.random.default_rng(seed)
        noise = rng.standard_normal(64)
        noise = (noise - noise.mean()) / noise.std() * noise_rms
        return 3.5 + amplitude * np.sin(phase) + noise

    def test_known_noise(self):
        amplitude, rms = 3.0, 0.1
        expected = (10 * np.log10(amplitude ** 2 / 2 / rms ** 2) - 1.76) / 6.02
        self.assertLess(abs(measure.enob(self.sine(amplitude, rms)) - expected), 0.1)

    def test_double_noise_power_is_half_a_bit(self):
        one = measure.enob(self.sine(3.0, 0.1))
        two = measure.enob(self.sine(3.0, 0.1 * math.sqrt(2)))
        self.assertAlmostEqual(one - two, 0.5, delta=0.1)

    def test_ideal_quantizer_record(self):
        time = np.arange(64) * 0.5e-9
        vid = 0.2 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 968.75e6 * time + 0.3)
        value = measure.enob(measure.ideal_codes(vid, 0.05))
        self.assertGreater(value, 2.85)
        self.assertLess(value, 3.1)

    def test_not_coherent(self):
        with self.assertRaises(measure.MeasureError):
            measure.enob(np.zeros(64) + np.arange(64) % 2, cycles=32)

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.enob([1, 2, 3])


class Alignment(unittest.TestCase):
    period = 0.5e-9

    def converter(self, delay=20e-12, inverted=False, latency=measure.LATENCY_PERIODS):
        sample_edges = 0.25e-9 + np.arange(90) * self.period
        time = np.arange(0, 50e-9, 1e-12)
        vid = 0.178 * np.sin(2 * np.pi * 968.75e6 * time + 0.3)
        truth = measure.ideal_codes(np.interp(sample_edges + delay, time, vid), 0.05)
        if inverted:
            truth = 7 - truth
        lane_edges = sample_edges[0::2] + latency * self.period + 0.1e-9
        even = np.array([truth[k] for k in range(0, 90, 2)])
        odd = np.array([truth[k + 1] for k in range(0, 90, 2)])
        return sample_edges, time, vid, lane_edges, even, odd

    def test_finds_aperture(self):
        sample_edges, time, vid, lane_edges, even, odd = self.converter(delay=20e-12)
        samples, codes = measure.record(lane_edges, even, odd, sample_edges, 2e-9)
        self.assertEqual(len(samples), 64)
        self.assertEqual(list(samples), list(range(samples[0], samples[0] + 64)))
        delay, error = measure.code_errors(samples, codes, sample_edges, time, vid, 0.05)
        self.assertEqual(int(np.max(np.abs(error))), 0)
        self.assertLess(abs(delay - 20e-12), 3e-12)

    def test_inverted_polarity_is_seen(self):
        sample_edges, time, vid, lane_edges, even, odd = self.converter(inverted=True)
        samples, codes = measure.record(lane_edges, even, odd, sample_edges, 2e-9)
        _, error = measure.code_errors(samples, codes, sample_edges, time, vid, 0.05)
        self.assertGreater(int(np.max(np.abs(error))), 1)

    def test_latency_off_by_one_sample_is_seen(self):
        sample_edges, time, vid, lane_edges, even, odd = self.converter(latency=measure.LATENCY_PERIODS + 1)
        samples, codes = measure.record(lane_edges, even, odd, sample_edges, 2e-9)
        _, error = measure.code_errors(samples, codes, sample_edges, time, vid, 0.05)
        self.assertGreater(int(np.max(np.abs(error))), 1)

    def test_short_record(self):
        sample_edges, time, vid, lane_edges, even, odd = self.converter()
        samples, _ = measure.record(lane_edges[:20], even[:20], odd[:20], sample_edges, 2e-9)
        self.assertLess(len(samples), 64)

    def test_lane_codes_reads_gray(self):
        time = np.arange(0, 4e-9, 1e-12)
        lane = 1.2 * ((time % 1e-9) < 0.5e-9)
        bits = [np.full_like(time, level) for level in (1.2, 1.2, 0.0)]
        edges, even, odd = measure.lane_codes(time, lane, bits, bits[::-1], 1.2)
        self.assertEqual(set(even), {2})
        self.assertEqual(set(odd), {4})

    def test_capture_margin(self):
        time = np.arange(0, 4e-9, 1e-12)
        clock = 1.2 * (((time + 0.2e-9) % 1e-9) < 0.5e-9)
        bit = 1.2 * (((time - 0.1e-9) % 1e-9) < 0.5e-9)
        margin = measure.capture_margin(time, [clock], [bit], 1.2)
        self.assertAlmostEqual(margin, 0.2e-9, delta=2e-12)


class DataWindow(unittest.TestCase):
    time = np.arange(0, 6e-9, 1e-12)

    def square(self, delay, period=1e-9):
        return 1.2 * (((self.time - delay) % period) < period / 2)

    def test_window_after_rising_edges(self):
        # bits change at 0.26 and 0.76 ns after every rising clock edge
        clock = self.square(0.1e-9)
        first, last = measure.data_window(self.time, clock, [self.square(0.36e-9)], 1.2)
        self.assertAlmostEqual(first, 0.26e-9, delta=2e-12)
        self.assertAlmostEqual(last, 0.76e-9, delta=2e-12)

    def test_falling_clock_edge_is_not_taken(self):
        # one change a clock period, 0.26 ns after the rising edge and 0.76 ns
        # after the falling one
        bit = self.square(0.36e-9, period=2e-9)
        first, last = measure.data_window(self.time, self.square(0.1e-9), [bit], 1.2)
        self.assertAlmostEqual(first, 0.26e-9, delta=2e-12)
        self.assertAlmostEqual(last, 0.26e-9, delta=2e-12)

    def test_earliest_and_latest_over_bits_in_either_order(self):
        clock = self.square(0.1e-9)
        early, late = self.square(0.30e-9, period=2e-9), self.square(0.80e-9, period=2e-9)
        for bits in ([early, late], [late, early]):
            first, last = measure.data_window(self.time, clock, bits, 1.2)
            self.assertAlmostEqual(first, 0.20e-9, delta=2e-12)
            self.assertAlmostEqual(last, 0.70e-9, delta=2e-12)

    def test_odd_clock_delay(self):
        even = measure.crossings(self.time, self.square(0.1e-9), 0.6, True)
        odd = measure.crossings(self.time, self.square(0.62e-9), 0.6, True)
        delays = measure.delays_after(even, odd)
        self.assertEqual(len(delays), len(even) - 1)
        self.assertAlmostEqual(float(np.min(delays)), 0.52e-9, delta=2e-12)
        self.assertAlmostEqual(float(np.max(delays)), 0.52e-9, delta=2e-12)

    def test_quiet_bits_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.data_window(self.time, self.square(0.1e-9), [np.zeros_like(self.time)], 1.2)

    def test_missing_clock_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.data_window(self.time, np.zeros_like(self.time), [self.square(0.36e-9)], 1.2)

    def test_transition_time(self):
        # 0 to 1.2 V in 100 ps, so 20 to 80% takes 60 ps; the fall takes 40 ps
        wave = np.interp(self.time, [0, 1e-9, 1.1e-9, 3e-9, 3.0667e-9, 6e-9], [0, 0, 1.2, 1.2, 0, 0])
        self.assertAlmostEqual(measure.transition_time(self.time, wave, 1.2), 60e-12, delta=2e-12)
        self.assertAlmostEqual(measure.transition_time(self.time, wave[::-1], 1.2), 60e-12, delta=2e-12)

    def test_runt_is_no_transition(self):
        wave = np.interp(self.time, [0, 1e-9, 1.1e-9, 1.2e-9, 6e-9], [0, 0, 0.7, 0, 0])
        with self.assertRaises(measure.MeasureError):
            measure.transition_time(self.time, wave, 1.2)


class Thresholds(unittest.TestCase):
    def test_fit_error(self):
        thresholds = (np.arange(7) - 3) * 0.05 + 0.002
        thresholds[5] += 0.010
        offset, step, error = measure.threshold_fit(thresholds)
        self.assertAlmostEqual(step, 0.05, delta=0.002)
        self.assertAlmostEqual(np.max(np.abs(error)), np.max(np.abs(error[5])), places=9)
        self.assertAlmostEqual(error[5], 0.2 * (1 - 1 / 7 - 4 / 28), delta=0.01)

    def test_worst_in_both_orders(self):
        base = (np.arange(7) - 3) * 0.05
        low, high = base.copy(), base.copy()
        low[1] += 0.004
        low[5] -= 0.009
        high[1] += 0.009
        high[5] -= 0.004
        worst_low = np.max(np.abs(measure.threshold_fit(low)[2]))
        worst_high = np.max(np.abs(measure.threshold_fit(high)[2]))
        self.assertAlmostEqual(worst_low, worst_high, places=6)
        self.assertGreater(worst_low, 0.12)

    def test_negative_slope_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.threshold_fit(-(np.arange(7) - 3) * 0.05)

    def test_wrong_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.threshold_fit(np.arange(6) * 0.05)

    def test_dc_crossings(self):
        vid = np.linspace(-0.25, 0.25, 501)
        truth = (np.arange(7) - 3) * 0.05 + 0.0013
        outputs = [0.4 * np.tanh((vid - level) / 0.01) for level in truth]
        found = measure.dc_thresholds(vid, outputs)
        self.assertLess(np.max(np.abs(found - truth)), 1e-4)

    def test_inverted_comparator_fails(self):
        vid = np.linspace(-0.25, 0.25, 501)
        outputs = [0.4 * np.tanh((vid - level) / 0.01) for level in (np.arange(7) - 3) * 0.05]
        outputs[2] = -outputs[2]
        with self.assertRaises(measure.MeasureError):
            measure.dc_thresholds(vid, outputs)


class ThresholdHalves(unittest.TestCase):
    TRUTH = (np.arange(7) - 3) * 0.05 + 0.0013

    def half(self, sign, step=0.002, end=measure.SWEEP_END):
        source = sign * np.arange(0, end + step / 2, step)
        vid = 0.98 * source
        outputs = [0.3 * np.tanh((vid - level) / 0.01) for level in self.TRUTH]
        return np.column_stack([source, vid] + outputs)

    def write(self, folder, name, table):
        np.savetxt(Path(folder) / name, table)

    def sweep(self, step=0.01, end=measure.SWEEP_END):
        """The bench's one sweep: up to +end, back through zero, on to -end."""
        control = np.arange(0, 3 * end + step / 2, step)
        source = np.where(control <= end + 1e-12, control, 2 * end - control)
        vid = 0.98 * source
        # the masters reach full swing some 40 mV from their thresholds
        outputs = [0.3 * np.tanh((vid - level) / 0.02) for level in self.TRUTH]
        return np.column_stack([control, source, vid] + outputs)

    def post(self, table):
        with tempfile.TemporaryDirectory() as folder:
            if table is not None:
                self.write(folder, "thresholds_sweep.txt", table)
            Path(folder, "run.log").write_text("Using KLU\n")
            os.environ["SIGNOFF_DIR"] = folder
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = measure.main(["measure.py", "thresholds"])
            return status, out.getvalue()

    def test_sweep_splits_at_its_peak_and_its_return(self):
        upper, lower = measure.sweep_halves(self.sweep())
        self.assertEqual(len(upper), 21)
        self.assertEqual(len(lower), 21)
        self.assertEqual(upper[0, 0], 0)
        self.assertEqual(lower[0, 0], 0)
        self.assertAlmostEqual(upper[-1, 0], measure.SWEEP_END)
        self.assertAlmostEqual(lower[-1, 0], -measure.SWEEP_END)
        self.assertTrue(np.all(np.diff(lower[:, 1]) < 0))

    def test_sweep_from_full_scale_fails(self):
        table = self.sweep()
        table[:, 1:] = table[::-1, 1:]
        with self.assertRaises(measure.MeasureError):
            measure.sweep_halves(table)

    def test_sweep_that_never_returns_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.sweep_halves(self.sweep()[:30])

    def test_sweep_with_a_bump_fails(self):
        table = self.sweep()
        table[5, 1] = table[4, 1]
        with self.assertRaises(measure.MeasureError):
            measure.sweep_halves(table)

    def test_hysteresis_at_zero_fails(self):
        # outputs that stay 5 mV apart once the sweep has been to full scale
        table = self.sweep()
        table[21:, 3:] += 0.005
        with self.assertRaises(measure.MeasureError):
            measure.joined_halves(*measure.sweep_halves(table))

    def test_post_of_the_bench_sweep(self):
        status, out = self.post(self.sweep())
        self.assertEqual(status, 0, out)
        found = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("threshold")]
        self.assertLess(np.max(np.abs(np.array(found) / 1e3 - self.TRUTH)), 2e-4)
        lsb = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("lsb_mv")]
        self.assertAlmostEqual(lsb[0], 50.0, delta=0.05)

    def test_post_of_a_missing_or_garbled_sweep_fails(self):
        status, out = self.post(None)
        self.assertEqual(status, 1)
        garbled = self.sweep()[:, :9]
        status, out = self.post(garbled)
        self.assertEqual(status, 1)
        self.assertIn("columns", out)

    def test_joined_rises_through_zero_once(self):
        table = measure.joined_halves(self.half(1), self.half(-1))
        self.assertEqual(len(table), 2 * 101 - 1)
        self.assertEqual(np.count_nonzero(table[:, 0] == 0), 1)
        self.assertTrue(np.all(np.diff(table[:, 1]) > 0))

    def test_halves_that_do_not_meet_fail(self):
        lower = self.half(-1)
        lower[0, 2:] += 0.005
        with self.assertRaises(measure.MeasureError):
            measure.joined_halves(self.half(1), lower)

    def test_half_from_full_scale_fails(self):
        # a single sweep from -0.2 V written into the lower half's file
        with self.assertRaises(measure.MeasureError):
            measure.joined_halves(self.half(1), self.half(-1)[::-1])

    def test_swapped_halves_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.joined_halves(self.half(-1), self.half(1))


class Harmonic(unittest.TestCase):
    def wave(self, third):
        time = np.arange(0, 4e-9, 1e-12)
        return time, np.sin(2 * np.pi * 1e9 * time) + third * np.sin(2 * np.pi * 3e9 * time + 0.7) + 0.05

    def test_known_hd3(self):
        self.assertAlmostEqual(measure.hd3_dbc(*self.wave(0.01), 1e9), -40.0, delta=0.2)

    def test_double_hd3(self):
        self.assertAlmostEqual(measure.hd3_dbc(*self.wave(0.02), 1e9), -33.98, delta=0.2)

    def test_short_record_fails(self):
        time = np.arange(0, 1.5e-9, 1e-12)
        with self.assertRaises(measure.MeasureError):
            measure.hd3_dbc(time, np.sin(2 * np.pi * 1e9 * time), 1e9)


class Regeneration(unittest.TestCase):
    def wave(self, sign=1.0):
        time = np.arange(0, 500e-12, 0.5e-12)
        clock = np.where(time < 100e-12, 0.3, -0.3)
        tau = 20e-12
        output = np.where(time < 100e-12, -0.4 * sign, 0.4 * sign * (1 - 2 * np.exp(-(time - 100e-12) / tau)))
        return time, clock, output, tau

    def test_known_t90(self):
        time, clock, output, tau = self.wave()
        expected = tau * math.log(2 / 0.1)
        self.assertAlmostEqual(measure.t90(time, clock, output), expected, delta=1e-12)

    def test_negative_decision(self):
        time, clock, output, tau = self.wave(-1.0)
        self.assertAlmostEqual(measure.t90(time, clock, output), tau * math.log(20), delta=1e-12)

    def test_rising_edge_only_fails(self):
        time, clock, output, _ = self.wave()
        with self.assertRaises(measure.MeasureError):
            measure.t90(time, -clock, output)

    def test_same_decision_before_fails(self):
        time, clock, output, _ = self.wave()
        output = np.abs(output)
        with self.assertRaises(measure.MeasureError):
            measure.t90(time, clock, output, opposite=True)

    def test_unsettled_output_fails(self):
        time, clock, output, _ = self.wave()
        output = output + np.where(time > 100e-12, 0.2 * (time - 100e-12) / 400e-12, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.t90(time, clock, output)

    def post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, "regen.txt").write_text(text)
            os.environ["SIGNOFF_DIR"] = folder
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = measure.main(["measure.py", "regen"])
        return status, out.getvalue()

    def rows(self, outer_tau, centre_tau, centre_delay=0.0):
        time = np.arange(0, 500e-12, 0.5e-12)
        outer_clock = np.where(time < 100e-12, 0.3, -0.3)
        centre_clock = np.where(time < 100e-12 + centre_delay, 0.3, -0.3)
        outer = np.where(time < 100e-12, 0.4, -0.4 * (1 - 2 * np.exp(-(time - 100e-12) / outer_tau)))
        start = 100e-12 + centre_delay
        centre = np.where(time < start, -0.4, 0.4 * (1 - 2 * np.exp(-(time - start) / centre_tau)))
        return "".join(f" {t:.6e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}\n"
                       for t, a, b, c, d in zip(time, outer_clock, outer, centre_clock, centre))

    def figures(self, text):
        status, out = self.post(text)
        self.assertEqual(status, 0)
        return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}

    def test_post_outer_slower(self):
        figures = self.figures(self.rows(30e-12, 20e-12))
        self.assertAlmostEqual(figures["t90_outer_ps"], 30 * math.log(20), delta=0.5)
        self.assertAlmostEqual(figures["t90_centre_ps"], 20 * math.log(20), delta=0.5)
        self.assertAlmostEqual(figures["t90_ps"], 30 * math.log(20), delta=0.5)

    def test_post_centre_slower(self):
        figures = self.figures(self.rows(20e-12, 30e-12))
        self.assertAlmostEqual(figures["t90_outer_ps"], 20 * math.log(20), delta=0.5)
        self.assertAlmostEqual(figures["t90_centre_ps"], 30 * math.log(20), delta=0.5)
        self.assertAlmostEqual(figures["t90_ps"], 30 * math.log(20), delta=0.5)

    def test_post_each_slice_on_its_own_clock(self):
        # The centre clock falls 10 ps late and the centre output follows it,
        # so timed from its own edge the centre slice is the faster one.
        figures = self.figures(self.rows(25e-12, 20e-12, centre_delay=10e-12))
        self.assertAlmostEqual(figures["t90_centre_ps"], 20 * math.log(20), delta=0.5)
        self.assertAlmostEqual(figures["t90_ps"], 25 * math.log(20), delta=0.5)

    def test_post_four_columns_fails(self):
        time, clock, output, _ = self.wave()
        rows = "".join(f" {t:.6e} {c:.6e} {o:.6e} {o:.6e}\n" for t, c, o in zip(time, clock, output))
        status, out = self.post(rows)
        self.assertEqual(status, 1)
        self.assertNotIn("t90_ps", out)

    def test_post_missing_or_garbled_fails(self):
        for text in (None, " 0 1 2 3 4\n 1e-12 x 2 3 4\n"):
            status, out = self.post(text)
            self.assertEqual(status, 1)
            self.assertNotIn("t90", out)


class Stability(unittest.TestCase):
    def loop(self, second_pole, gain=100.0, sign=1.0):
        frequency = np.logspace(6, 12, 2000)
        s = 2j * np.pi * frequency
        return frequency, sign * gain / ((1 + s / (2 * np.pi * 1e7)) * (1 + s / (2 * np.pi * second_pole)))

    def test_known_margin(self):
        frequency, loop = self.loop(1e9)
        # |T| = 1 where (f/1e7) * sqrt(1 + (f/1e9)^2) = 100, f = 0.786 GHz
        crossing = 1e9 * math.sqrt((math.sqrt(1 + 4 * (100 * 1e7 / 1e9) ** 2) - 1) / 2)
        expected = 180 - math.degrees(math.atan(crossing / 1e7) + math.atan(crossing / 1e9))
        self.assertAlmostEqual(measure.phase_margin(frequency, loop), expected, delta=0.5)

    def test_positive_feedback_fails(self):
        frequency, loop = self.loop(1e9, sign=-1.0)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, loop)

    def test_gain_under_one_has_no_crossover(self):
        # |T| = 0.5 / ... never reaches 1: no phase lag can make T = -1
        frequency, loop = self.loop(1e9, gain=0.5)
        self.assertEqual(measure.phase_margin(frequency, loop), 180.0)

    def test_gain_just_over_one_crosses_near_its_pole(self):
        # |T| = 1.25 / |1 + jf/1e7| crosses 1 at f = 0.75e7, phase -36.9 deg;
        # the second pole at 1e9 adds 0.43 deg of lag there
        frequency, loop = self.loop(1e9, gain=1.25)
        expected = 180 - math.degrees(math.atan(0.75) + math.atan(0.75e7 / 1e9))
        self.assertAlmostEqual(measure.phase_margin(frequency, loop), expected, delta=0.5)

    def test_least_of_two_crossings(self):
        # under 1 at low frequency, a resonant peak over 1, then down again:
        # the only falling crossing is past the peak, where the phase is near -180
        frequency = np.logspace(6, 12, 4000)
        s = 2j * np.pi * frequency
        w0 = 2 * np.pi * 1e9
        loop = 0.5 / (1 + s / w0 / 20 + (s / w0) ** 2)
        margin = measure.phase_margin(frequency, loop)
        self.assertLess(margin, 10)
        self.assertGreater(margin, 0)

    def test_missing_or_garbled_loop_fails(self):
        frequency, loop = self.loop(1e9)
        for f, t in ((frequency[:1], loop[:1]), (frequency, loop[:-3]), (frequency, np.where(frequency > 1e9, np.nan, loop))):
            with self.assertRaises(measure.MeasureError):
                measure.phase_margin(f, t)


class OperatingPoint(unittest.TestCase):
    LOG = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Note: Starting source stepping
"""

    def test_counts_each_fallback(self):
        self.assertEqual(measure.stepping(self.LOG), 3)
        self.assertEqual(measure.stepping("Using KLU\nNo. of Data Rows : 201\n"), 0)

    def test_least_split_in_both_orders(self):
        vectors = {"time": np.array([0, 1e-9]),
                   "v(a)": np.array([2.3, 2.3]), "v(b)": np.array([2.0, 2.0]),
                   "v(c)": np.array([2.0, 2.0]), "v(d)": np.array([2.26, 2.26])}
        split, name = measure.least_split(vectors, [("a", "b"), ("c", "d")], 0.2e-9)
        self.assertAlmostEqual(split, 0.26)
        self.assertEqual(name, "c")
        vectors["v(d)"] = np.array([2.4, 2.4])
        split, name = measure.least_split(vectors, [("a", "b"), ("c", "d")], 0.2e-9)
        self.assertAlmostEqual(split, 0.3)
        self.assertEqual(name, "a")

    def test_split_that_collapses_after_the_start(self):
        # the .ic forces 0.32 V at the first point, and the pair lets go
        time = np.array([0, 0.05e-9, 0.1e-9, 0.15e-9, 0.25e-9])
        vectors = {"time": time,
                   "v(a)": np.array([2.36, 2.25, 2.21, 2.21, 2.21]),
                   "v(b)": np.array([2.04, 2.15, 2.19, 2.19, 2.19]),
                   "v(c)": np.full(5, 2.36), "v(d)": np.full(5, 2.04)}
        split, name = measure.least_split(vectors, [("c", "d"), ("a", "b")], measure.SPLIT_TIME)
        self.assertAlmostEqual(split, 0.02)
        self.assertEqual(name, "a")

    def test_split_between_points_is_interpolated(self):
        vectors = {"time": np.array([0, 0.1e-9, 0.3e-9]),
                   "v(a)": np.array([2.3, 2.3, 2.1]), "v(b)": np.array([2.0, 2.0, 2.0])}
        split, _ = measure.least_split(vectors, [("a", "b")], 0.2e-9)
        self.assertAlmostEqual(split, 0.2)

    def test_unsaved_pair_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.least_split({"time": np.array([0, 1e-9]), "v(a)": np.zeros(2)}, [("a", "b")], 0.2e-9)

    def test_split_outside_the_record_fails(self):
        vectors = {"time": np.array([0, 0.1e-9]), "v(a)": np.ones(2), "v(b)": np.zeros(2)}
        with self.assertRaises(measure.MeasureError):
            measure.least_split(vectors, [("a", "b")], 0.2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.least_split({"v(a)": np.ones(2), "v(b)": np.zeros(2)}, [("a", "b")], 0.0)


class LeastVbe(unittest.TestCase):
    TERMINALS = [("xa.xq1", "c1", "b1", "e1"), ("xa.xq2", "c2", "b2", "0")]

    def vectors(self, first, second):
        # base-emitter voltages at the operating point, then 0.8 V on both
        return {"time": np.array([0, 5e-12, 10e-12]),
                "v(c1)": np.full(3, 3.0), "v(c2)": np.full(3, 3.0),
                "v(b1)": np.array([1.0 + first, 1.8, 1.8]), "v(e1)": np.full(3, 1.0),
                "v(b2)": np.array([second, 0.8, 0.8])}

    def test_known_answer_at_the_operating_point(self):
        least, name = measure.vbe_min(self.TERMINALS, self.vectors(0.78, 0.41))
        self.assertAlmostEqual(least, 0.41)
        self.assertEqual(name, "xa.xq2")

    def test_least_in_both_orders(self):
        least, name = measure.vbe_min(self.TERMINALS, self.vectors(-0.41, 0.2))
        self.assertAlmostEqual(least, -0.41)
        self.assertEqual(name, "xa.xq1")
        least, name = measure.vbe_min(self.TERMINALS[::-1], self.vectors(0.2, -0.41))
        self.assertAlmostEqual(least, -0.41)
        self.assertEqual(name, "xa.xq2")

    def test_missing_node_fails(self):
        vectors = self.vectors(0.78, 0.41)
        del vectors["v(e1)"]
        with self.assertRaises(measure.MeasureError):
            measure.vbe_min(self.TERMINALS, vectors)

    def test_record_without_operating_point_fails(self):
        vectors = self.vectors(0.78, 0.41)
        vectors["time"] = vectors["time"] + 1e-12
        with self.assertRaises(measure.MeasureError):
            measure.vbe_min(self.TERMINALS, vectors)
        with self.assertRaises(measure.MeasureError):
            measure.vbe_min([], self.vectors(0.78, 0.41))


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_pairs_are_merged(self):
        path = self.write(" 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
        self.assertEqual(measure.read_table(path).tolist(), [[0, 1, 2], [1, 3, 4], [2, 5, 6]])

    def test_header_is_skipped(self):
        path = self.write(" time v(a)\n 0 1\n 1 2\n")
        self.assertEqual(measure.read_table(path, 2).shape, (2, 2))

    def test_garbled_fails(self):
        path = self.write(" 0 1\n 1 nonsense\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/convert.txt")

    def test_wrong_width_fails(self):
        path = self.write(" 0 1 2\n 1 2 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, 2)

    def test_post_without_files_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            os.environ["SIGNOFF_VDD"] = "3.3"
            os.environ["SIGNOFF_VDD_LOGIC"] = "1.2"
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = measure.main(["measure.py", "convert"])
            self.assertEqual(status, 1)
            self.assertIn("Error", out.getvalue())


class Stress(unittest.TestCase):
    def setUp(self):
        self.terminals = measure.npn_terminals([(CASES / "stress_netlist.sp").read_text()])

    def test_hierarchy(self):
        self.assertEqual(sorted(self.terminals), sorted([
            ("xa.xq1", "c1", "b1", "xa.e"), ("xa.xq2", "xa.e", "b1", "0"), ("xa.xq3", "c1", "vbs", "xa.s"),
            ("xb.xq1", "c2", "b2", "xb.e"), ("xb.xq2", "xb.e", "b2", "0"), ("xb.xq3", "c2", "vbs", "xb.s"),
            ("xbias.xq1", "vbs", "xbias.b1", "0")]))

    def test_worst_vce_in_both_orders(self):
        vectors = {"v(c1)": np.array([3.0, 3.3]), "v(c2)": np.array([3.0, 3.1]), "v(b1)": np.zeros(2),
                   "v(b2)": np.zeros(2), "v(vbs)": np.zeros(2), "v(xa.s)": np.full(2, 3.0),
                   "v(xb.s)": np.full(2, 3.0), "v(xa.e)": np.array([2.0, 1.9]), "v(xb.e)": np.array([1.2, 1.0])}
        peak, name = measure.vce_max(self.terminals, vectors)
        self.assertAlmostEqual(peak, 2.1)
        self.assertEqual(name, "xb.xq1")
        vectors["v(c1)"], vectors["v(c2)"] = vectors["v(c2)"] + 0.9, vectors["v(c1)"] - 0.9
        peak, name = measure.vce_max(self.terminals, vectors)
        self.assertAlmostEqual(peak, 2.1)
        self.assertEqual(name, "xa.xq1")

    def test_switching_leaves_out_sinks_and_bias(self):
        names = sorted(t[0] for t in measure.switching(self.terminals))
        self.assertEqual(names, ["xa.xq1", "xa.xq2", "xb.xq1", "xb.xq2"])

    def test_forward_vbc_in_both_orders(self):
        # xa.xq2 has its collector on xa.e; the sinks (xq3) see 3 V of forward
        # Vbc here, which the row must not count.
        vectors = {"v(c1)": np.array([2.0, 2.0]), "v(c2)": np.array([2.0, 2.0]),
                   "v(b1)": np.array([1.5, 2.3]), "v(b2)": np.array([2.5, 1.0]),
                   "v(xa.e)": np.array([2.2, 2.2]), "v(xb.e)": np.array([2.9, 2.9]), "v(vbs)": np.full(2, 5.0)}
        peak, name = measure.vbc_max(measure.switching(self.terminals), vectors)
        self.assertAlmostEqual(peak, 0.5)
        self.assertEqual(name, "xb.xq1")
        vectors["v(b1)"], vectors["v(b2)"] = vectors["v(b2)"], vectors["v(b1)"]
        peak, name = measure.vbc_max(measure.switching(self.terminals), vectors)
        self.assertAlmostEqual(peak, 0.5)
        self.assertEqual(name, "xa.xq1")

    def test_reverse_bias_is_negative(self):
        vectors = {"v(c1)": np.full(2, 3.0), "v(c2)": np.full(2, 3.0), "v(b1)": np.full(2, 2.2),
                   "v(b2)": np.full(2, 2.4), "v(xa.e)": np.full(2, 2.9), "v(xb.e)": np.full(2, 2.9)}
        peak, name = measure.vbc_max(measure.switching(self.terminals), vectors)
        self.assertAlmostEqual(peak, -0.5)
        self.assertEqual(name, "xb.xq2")

    def test_least_sink_vce_in_both_orders(self):
        vectors = {"v(c1)": np.array([2.0, 0.9]), "v(c2)": np.array([1.0, 2.0]),
                   "v(xa.s)": np.full(2, 0.5), "v(xb.s)": np.full(2, 0.4), "v(vbs)": np.full(2, 0.0)}
        self.assertEqual(sorted(t[0] for t in measure.sinks(self.terminals)), ["xa.xq3", "xb.xq3"])
        least, name = measure.vce_min(measure.sinks(self.terminals), vectors)
        self.assertAlmostEqual(least, 0.4)
        self.assertEqual(name, "xa.xq3")
        vectors["v(c1)"], vectors["v(c2)"] = vectors["v(c2)"] + 1.0, vectors["v(c1)"]
        least, name = measure.vce_min(measure.sinks(self.terminals), vectors)
        self.assertAlmostEqual(least, 0.5)
        self.assertEqual(name, "xb.xq3")

    def test_conducting_vce_in_both_orders(self):
        # xa.xq1 sees the larger Vce but only while it is off; xb.xq1 conducts
        # at its peak. Swapping the bases makes xa.xq1 the worst.
        vectors = {"v(c1)": np.array([3.3, 2.0]), "v(c2)": np.array([2.6, 2.0]),
                   "v(b1)": np.array([1.0, 2.0]), "v(b2)": np.array([1.8, 1.0]),
                   "v(xa.e)": np.array([1.0, 1.2]), "v(xb.e)": np.array([1.0, 1.0]),
                   "v(vbs)": np.zeros(2), "v(xa.s)": np.zeros(2), "v(xb.s)": np.zeros(2),
                   "v(xbias.b1)": np.zeros(2)}
        peak, name = measure.vce_max_on(self.terminals, vectors)
        self.assertAlmostEqual(peak, 1.6)
        self.assertEqual(name, "xb.xq1")
        vectors["v(b1)"], vectors["v(b2)"] = vectors["v(b2)"], vectors["v(b1)"]
        peak, name = measure.vce_max_on(self.terminals, vectors)
        self.assertAlmostEqual(peak, 2.3)
        self.assertEqual(name, "xa.xq1")

    def test_nothing_conducts(self):
        vectors = {"v(c1)": np.full(2, 3.3), "v(b1)": np.full(2, 0.4), "v(xa.e)": np.zeros(2)}
        self.assertIsNone(measure.vce_max_on([("xa.xq1", "c1", "b1", "xa.e")], vectors))

    def test_conducting_needs_a_transistor(self):
        with self.assertRaises(measure.MeasureError):
            measure.vce_max_on([], {"v(c)": np.zeros(2)})

    def test_unsaved_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.vce_max([("xq", "c", "b", "e")], {"v(c)": np.zeros(2)})
        with self.assertRaises(measure.MeasureError):
            measure.vbc_max([("xq", "c", "b", "e")], {"v(c)": np.zeros(2)})

    def test_save_script_lists_every_terminal(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "cells.spice").write_text((CASES / "stress_netlist.sp").read_text())
            Path(folder, "run.sp").write_text("* deck\n")
            script = measure.save_commands(Path(folder)).splitlines()
            self.assertEqual(script[0], "*ng_script")
            self.assertTrue(all(line.startswith("save v(") for line in script[1:]))
            self.assertTrue(all(len(line.split()) <= 17 for line in script))
            words = " ".join(script).split()
            for node in ("c1", "c2", "b1", "b2", "xa.e", "xb.e", "xa.s", "xb.s", "vbs", "xbias.b1"):
                self.assertIn(f"v({node})", words)
            self.assertNotIn("v(0)", words)

    def test_save_script_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.save_commands(Path(folder))

    def test_no_transistor_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.vbc_max([], {"v(c)": np.zeros(2)})


if __name__ == "__main__":
    unittest.main()
