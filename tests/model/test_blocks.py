import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

DETECTOR = {"K": 10.0, "STEP_MAX": 0.3, "V_TH": 0.03, "F_DET1": 4e6, "F_DET2": 15e6, "F_REF1": 7e6, "F_REF2": 25e6}
SLICER = {"HYST": 4e-3, "OFFSET": 1.5e-3, "T0_NS": 7.0, "Q": 0.2e-9}

# the model's input reaches the poles about half a tick after the nominal step
STEP_DELAY_NS = 0.25


def build(module, bench, parameters, work):
    binary = os.path.join(work, bench + ".vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    for name, value in parameters.items():
        command += ["-P", f"{bench}.{name}={value!r}"]
    command += [os.path.join(ROOT, "model", module + ".sv"), os.path.join(HERE, bench + ".sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError("iverilog failed: " + result.stderr)
    return binary


def run(binary, *arguments):
    result = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError("vvp failed: " + result.stdout + result.stderr)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("quiet", "at", "mean", "step", "trip"):
            try:
                rows.setdefault(fields[0], []).append([float(field) for field in fields[1:]])
            except ValueError:
                raise AssertionError("unreadable line: " + line)
    return rows


def two_poles(t, f1, f2):
    """Step response of two real poles at time t."""
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    return 1 - (w2 * math.exp(-w1 * t) - w1 * math.exp(-w2 * t)) / (w2 - w1)


def detector_step(amplitude, parameters=DETECTOR):
    k, step_max = parameters["K"], parameters["STEP_MAX"]
    return k * amplitude ** 2 / (1 + k * amplitude ** 2 / step_max)


class DetectorModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp()
        cls.binary = build("kw_det_m", "kw_det_m_tb", DETECTOR, cls.work)

    def test_quiet_outputs_split_the_threshold_step(self):
        rows = run(self.binary, "+level=0", "+tone=0")
        det, reference = rows["quiet"][0]
        self.assertAlmostEqual(det, 0.5 * DETECTOR["V_TH"], delta=1e-6)
        self.assertAlmostEqual(reference, -0.5 * DETECTOR["V_TH"], delta=1e-6)

    def test_square_law_at_a_small_level(self):
        det, reference = run(self.binary, "+level=0.02", "+tone=0")["mean"][0]
        expected = 0.5 * (DETECTOR["V_TH"] - detector_step(0.02))
        self.assertAlmostEqual(det / expected, 1.0, delta=0.002)
        self.assertAlmostEqual(reference / -expected, 1.0, delta=0.002)

    def test_saturation_at_a_large_level(self):
        det, reference = run(self.binary, "+level=0.3", "+tone=0")["mean"][0]
        expected = 0.5 * (DETECTOR["V_TH"] - detector_step(0.3))
        self.assertAlmostEqual(det / expected, 1.0, delta=0.002)
        self.assertAlmostEqual(reference / -expected, 1.0, delta=0.002)

    def test_tone_gives_the_mean_of_the_square_law(self):
        det, reference = run(self.binary, "+level=0.1", "+tone=1")["mean"][0]
        step = fit.square_law_mean(DETECTOR["K"], DETECTOR["STEP_MAX"], 0.1)
        self.assertAlmostEqual(det - reference, DETECTOR["V_TH"] - step, delta=0.002 * step)

    def test_each_output_through_its_own_poles(self):
        rows = run(self.binary, "+level=0.2", "+tone=0")
        swing = 0.5 * detector_step(0.2)
        start_det, start_reference = rows["quiet"][0]
        for delay_ns, det, reference in rows["at"]:
            t = (delay_ns - STEP_DELAY_NS) * 1e-9
            with self.subTest(delay_ns=delay_ns):
                expected_det = start_det - swing * two_poles(t, DETECTOR["F_DET1"], DETECTOR["F_DET2"])
                expected_reference = start_reference + swing * two_poles(t, DETECTOR["F_REF1"], DETECTOR["F_REF2"])
                self.assertAlmostEqual(det, expected_det, delta=0.015 * swing)
                self.assertAlmostEqual(reference, expected_reference, delta=0.015 * swing)

    def test_missing_stimulus_fails(self):
        with self.assertRaises(AssertionError):
            run(self.binary, "+tone=0")


class SlicerModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp()
        cls.binary = build("kw_slicer_m", "kw_slicer_m_tb", SLICER, cls.work)

    def test_decision_time_against_overdrive(self):
        for overdrive in (0.01, 0.04):
            rows = run(self.binary, "+stimulus=steps", f"+level={overdrive}")
            expected = SLICER["T0_NS"] + 1e9 * SLICER["Q"] / overdrive
            rise, fall = rows["step"]
            with self.subTest(overdrive=overdrive):
                self.assertAlmostEqual(rise[0], SLICER["OFFSET"] + SLICER["HYST"] + overdrive, delta=1e-9)
                self.assertAlmostEqual(rise[1], expected, delta=1.0)
                self.assertAlmostEqual(fall[1], expected, delta=1.0)

    def test_trip_points_on_slow_ramps(self):
        rate = 1e4
        rising, falling = run(self.binary, "+stimulus=ramps", f"+rate={rate * 1e-6}")["trip"]
        past = SLICER["HYST"] + math.sqrt(2 * SLICER["Q"] * rate) + rate * SLICER["T0_NS"] * 1e-9
        self.assertAlmostEqual(rising[0], SLICER["OFFSET"] + past, delta=0.05e-3)
        self.assertAlmostEqual(falling[0], SLICER["OFFSET"] - past, delta=0.05e-3)

    def test_output_high_only_when_inp_is_above_inn(self):
        rows = run(self.binary, "+stimulus=steps", "+level=0.02")
        self.assertGreater(rows["step"][0][1], 0)
        self.assertGreater(rows["step"][1][1], 0)
        self.assertGreater(rows["step"][0][0], 0)

    def test_missing_stimulus_fails(self):
        with self.assertRaises(AssertionError):
            run(self.binary, "+stimulus=steps")


if __name__ == "__main__":
    unittest.main()
