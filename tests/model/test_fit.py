import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import fit  # noqa: E402


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


class StageFit(unittest.TestCase):

    def response(self, gain, f_hp, f_lp):
        frequencies = log_grid(1e4, 1e9, 20)
        gains = [abs(gain * (1j * f / f_hp) / (1 + 1j * f / f_hp) / (1 + 1j * f / f_lp)) for f in frequencies]
        return frequencies, gains

    def test_known_stage(self):
        frequencies, gains = self.response(5.0, 1e6, 80e6)
        gain_db, f_hp, f_lp = fit.stage(frequencies, gains, 20e6)
        self.assertAlmostEqual(gain_db, 20 * math.log10(5.0), delta=0.1)
        self.assertAlmostEqual(f_hp / 1e6, 1.0, delta=0.03)
        self.assertAlmostEqual(f_lp / 80e6, 1.0, delta=0.03)

    def test_exact_at_the_if(self):
        frequencies, gains = self.response(3.0, 0.5e6, 40e6)
        gain_db, f_hp, f_lp = fit.stage(frequencies, gains, 20e6)
        model = 10 ** (gain_db / 20) / math.sqrt(1 + (f_hp / 20e6) ** 2) / math.sqrt(1 + (20e6 / f_lp) ** 2)
        expected = abs(3.0 * (20j / 0.5) / (1 + 20j / 0.5) / (1 + 20j / 40))
        self.assertAlmostEqual(model / expected, 1.0, delta=0.005)

    def test_if_outside_the_sweep(self):
        frequencies, gains = self.response(5.0, 1e6, 80e6)
        with self.assertRaises(fit.FitError):
            fit.stage(frequencies[:40], gains[:40], 20e6)


class TwoPoles(unittest.TestCase):

    def impedance(self, f1, f2):
        frequencies = log_grid(1e5, 1e9, 20)
        return frequencies, [abs(16e3 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))) for f in frequencies]

    def test_known_poles(self):
        low, high = fit.two_poles(*self.impedance(5e6, 20e6))
        self.assertAlmostEqual(low / 5e6, 1.0, delta=0.01)
        self.assertAlmostEqual(high / 20e6, 1.0, delta=0.01)

    def test_order_of_the_poles(self):
        low, high = fit.two_poles(*self.impedance(20e6, 5e6))
        self.assertAlmostEqual(low / 5e6, 1.0, delta=0.01)
        self.assertAlmostEqual(high / 20e6, 1.0, delta=0.01)

    def test_rising_response_fails(self):
        frequencies = log_grid(1e5, 1e9, 20)
        with self.assertRaises(fit.FitError):
            fit.two_poles(frequencies, [1e3 * (1 + f / 1e7) for f in frequencies])


class DetectorFit(unittest.TestCase):

    def points(self, k, step_max, v_th):
        amplitudes = [0.015, 0.04, 0.08, 0.15, 0.25, 0.35, 0.55]
        return [(0.0, v_th)] + [(a, v_th - fit.square_law_mean(k, step_max, a)) for a in amplitudes]

    def test_known_detector(self):
        v_th, k, step_max, worst = fit.detector(self.points(10.0, 0.9, 0.028))
        self.assertAlmostEqual(v_th, 0.028, places=6)
        self.assertAlmostEqual(k / 10.0, 1.0, delta=0.01)
        self.assertAlmostEqual(step_max / 0.9, 1.0, delta=0.03)
        self.assertLess(worst, 0.01)

    def test_points_in_any_order(self):
        points = self.points(10.0, 0.9, 0.028)
        reordered = [points[0]] + list(reversed(points[1:]))
        self.assertAlmostEqual(fit.detector(reordered)[1], fit.detector(points)[1], places=9)

    def test_step_of_the_wrong_sign(self):
        points = [(a, 2 * 0.028 - level) for a, level in self.points(10.0, 0.9, 0.028)]
        with self.assertRaises(fit.FitError):
            fit.detector(points)


class DetectorFitError(unittest.TestCase):

    def points(self, errors):
        amplitudes = [0.015, 0.04, 0.08, 0.15, 0.25, 0.35, 0.55]
        steps = [fit.square_law_mean(10.0, 0.9, a) for a in amplitudes]
        return [(0.0, 0.028)] + [(a, 0.028 - step * (1 + errors.get(a, 0.0))) for a, step in zip(amplitudes, steps)]

    def test_known_error_of_one_tone(self):
        worst = fit.detector(self.points({0.15: 0.25}))[3]
        self.assertAlmostEqual(worst, 1 - 1 / 1.25, delta=0.005)

    def test_worst_of_two_in_either_order(self):
        for errors in ({0.08: 0.05, 0.25: -0.1}, {0.08: -0.1, 0.25: 0.05}):
            points = self.points(errors)
            with self.subTest(errors=errors):
                self.assertAlmostEqual(fit.detector(points)[3], 1 / 0.9 - 1, delta=0.005)
                reordered = [points[0]] + list(reversed(points[1:]))
                self.assertAlmostEqual(fit.detector(reordered)[3], 1 / 0.9 - 1, delta=0.005)


class SlicerFitError(unittest.TestCase):

    def decisions(self, t0, q, hysteresis, scale=None):
        scale = scale or {}
        return [(v, (t0 + q / (v - hysteresis)) * scale.get(v, 1.0), t0 + q / (v - hysteresis))
                for v in (0.01, 0.02, 0.04)]

    def test_exact_fit(self):
        self.assertAlmostEqual(fit.slicer_fit_error(self.decisions(7e-9, 2e-10, 4e-3), 4e-3, 7e-9, 2e-10), 0.0,
                               places=9)

    def test_charge_off_by_two(self):
        decisions = self.decisions(7e-9, 2e-10, 4e-3)
        error = fit.slicer_fit_error(decisions, 4e-3, 7e-9, 4e-10)
        self.assertAlmostEqual(error, (7e-9 + 4e-10 / 6e-3) / (7e-9 + 2e-10 / 6e-3) - 1, places=6)

    def test_worst_of_two_in_either_order(self):
        for scale in ({0.01: 1.1, 0.04: 0.8}, {0.01: 0.8, 0.04: 1.1}):
            decisions = self.decisions(7e-9, 2e-10, 4e-3, scale)
            with self.subTest(scale=scale):
                self.assertAlmostEqual(fit.slicer_fit_error(decisions, 4e-3, 7e-9, 2e-10), 1 / 0.8 - 1, places=6)
                self.assertAlmostEqual(fit.slicer_fit_error(list(reversed(decisions)), 4e-3, 7e-9, 2e-10),
                                       1 / 0.8 - 1, places=6)

    def test_falling_edge_counts(self):
        decisions = [(v, rise, fall * 1.3) for v, rise, fall in self.decisions(7e-9, 2e-10, 4e-3)]
        self.assertAlmostEqual(fit.slicer_fit_error(decisions, 4e-3, 7e-9, 2e-10), 1 - 1 / 1.3, places=6)

    def test_unusable_steps_fail(self):
        with self.assertRaises(fit.FitError):
            fit.slicer_fit_error([], 4e-3, 7e-9, 2e-10)
        with self.assertRaises(fit.FitError):
            fit.slicer_fit_error([(0.003, 30e-9, 30e-9)], 4e-3, 7e-9, 2e-10)
        with self.assertRaises(fit.FitError):
            fit.slicer_fit_error([(0.01, -1.0, 30e-9)], 4e-3, 7e-9, 2e-10)


class SlicerFit(unittest.TestCase):

    def data(self, hysteresis, offset, t0, q, rate=1e4):
        decisions = [(v, t0 + q / (v - hysteresis), t0 + q / (v - hysteresis)) for v in (0.01, 0.02, 0.04)]
        half = hysteresis + math.sqrt(2 * q * rate) + rate * t0
        return decisions, (rate, offset + half, offset - half)

    def test_known_slicer(self):
        hysteresis, offset, t0, q = fit.slicer(*self.data(4e-3, 0.5e-3, 7e-9, 2e-10))
        self.assertAlmostEqual(hysteresis / 4e-3, 1.0, delta=0.01)
        self.assertAlmostEqual(offset / 0.5e-3, 1.0, delta=0.01)
        self.assertAlmostEqual(t0 / 7e-9, 1.0, delta=0.01)
        self.assertAlmostEqual(q / 2e-10, 1.0, delta=0.01)

    def test_steps_in_any_order(self):
        decisions, ramp = self.data(4e-3, 0.0, 7e-9, 2e-10)
        self.assertAlmostEqual(fit.slicer(list(reversed(decisions)), ramp)[0], fit.slicer(decisions, ramp)[0], places=9)

    def test_swapped_trip_points(self):
        decisions, (rate, rising, falling) = self.data(4e-3, 0.0, 7e-9, 2e-10)
        with self.assertRaises(fit.FitError):
            fit.slicer(decisions, (rate, falling, rising))


class LimitLevel(unittest.TestCase):

    def test_known_limit(self):
        gain, amplitude_in, v_lim = 5.0, 0.06, 0.4
        points = 400
        total = 0.0
        for index in range(points):
            theta = 2 * math.pi * (index + 0.5) / points
            total += v_lim * math.tanh(gain * amplitude_in * math.sin(theta) / v_lim) * math.sin(theta)
        amplitude_out = 2 * total / points
        self.assertAlmostEqual(fit.limit_level(gain, amplitude_in, amplitude_out) / v_lim, 1.0, delta=0.01)

    def test_no_compression(self):
        with self.assertRaises(fit.FitError):
            fit.limit_level(5.0, 0.06, 0.31)


class Reading(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".data", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_columns(self):
        self.assertEqual(fit.read_columns(self.write(" 1e3 2.5 \n 2e3 3.5\n"), 2), [[1e3, 2.5], [2e3, 3.5]])

    def test_missing_file(self):
        with self.assertRaises(fit.FitError):
            fit.read_columns("/nonexistent/ifstages.data", 4)

    def test_garbled_line(self):
        with self.assertRaises(fit.FitError):
            fit.read_columns(self.write("1e3 2.5\n1e3 nan-ish\n"), 2)

    def test_wrong_column_count(self):
        with self.assertRaises(fit.FitError):
            fit.read_columns(self.write("1e3 2.5 3\n"), 2)

    def test_empty_file(self):
        with self.assertRaises(fit.FitError):
            fit.read_columns(self.write(""), 2)

    def test_tagged_lines(self):
        log = "noise\nstep 0.1 0.02\nstep 0.2 0.01\n"
        self.assertEqual(fit.tagged_lines(log, "step", 2), [[0.1, 0.02], [0.2, 0.01]])
        with self.assertRaises(fit.FitError):
            fit.tagged_lines(log, "decision", 3)
        with self.assertRaises(fit.FitError):
            fit.tagged_lines("step 0.1 x\n", "step", 2)


if __name__ == "__main__":
    unittest.main()
