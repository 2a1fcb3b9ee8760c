import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402

# a chain whose gain at 20 MHz is the mixer's alone
FLAT = {"MIX_GAIN_DB": 20.0, "MIX_GAIN_LOW_DB": 20.0, "IF1_GAIN_DB": 0.0, "IF1_F_HP": 1e3, "IF1_F_LP": 1e12,
        "IF2_GAIN_DB": 0.0, "IF2_F_HP": 1e3, "IF2_F_LP": 1e12, "IF_V_LIM": 1e3, "DET_V_TH": 0.028}


class MeasureBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp()
        cls.binary = characterise.compile_model(FLAT, cls.work)

    def test_gain_of_a_known_chain(self):
        gain = characterise.printed(characterise.run_model(self.binary, "gain", 1e-3), "gain_db")
        self.assertAlmostEqual(gain, 20.0, delta=0.1)

    def test_gain_scales_with_the_mixer(self):
        binary = characterise.compile_model(dict(FLAT, MIX_GAIN_DB=26.0, MIX_GAIN_LOW_DB=26.0), self.work)
        gain = characterise.printed(characterise.run_model(binary, "gain", 1e-3), "gain_db")
        self.assertAlmostEqual(gain, 26.0, delta=0.1)

    def test_quiet_burst_misses_every_mark(self):
        output = characterise.run_model(self.binary, "burst", 1e-9)
        self.assertEqual(characterise.printed(output, "bit_errors"), 3)
        self.assertAlmostEqual(characterise.printed(output, "margin_mv"), -28.0, delta=0.5)
        self.assertAlmostEqual(characterise.printed(output, "slicer_1250_mv"), 28.0, delta=0.5)

    def test_strong_burst_decodes(self):
        output = characterise.run_model(self.binary, "burst", 30e-3)
        self.assertEqual(characterise.printed(output, "bit_errors"), 0)
        self.assertGreater(characterise.printed(output, "margin_mv"), 20.0)


    def test_noise_makes_errors(self):
        quiet = characterise.compile_model(dict(FLAT, NOISE_NV=0.0), self.work, "quiet")
        noisy = characterise.compile_model(dict(FLAT, NOISE_NV=3000.0), self.work, "noisy")
        self.assertEqual(characterise.printed(characterise.run_model(quiet, "noisy", 30e-3, 4), "noisy_bit_errors"), 0)
        output = characterise.run_model(noisy, "noisy", 30e-3, 4)
        self.assertEqual(characterise.printed(output, "samples"), 20)
        self.assertGreater(characterise.printed(output, "noisy_bit_errors"), 0)


class PrintedFigures(unittest.TestCase):

    def test_value(self):
        self.assertEqual(characterise.printed("a = 1\ngain_db = 12.5\n", "gain_db"), 12.5)

    def test_missing(self):
        with self.assertRaises(characterise.BenchError):
            characterise.printed("gain = 12.5\n", "gain_db")

    def test_garbled(self):
        with self.assertRaises(characterise.BenchError):
            characterise.printed("gain_db = 12.5dB\n", "gain_db")


class DecodingMargin(unittest.TestCase):

    def test_clean_burst_keeps_its_margin(self):
        self.assertEqual(characterise.decoding_margin("bit_errors = 0\nmargin_mv = 5.5\n"), 5.5)

    def test_wrong_sample_caps_the_margin_at_zero(self):
        self.assertEqual(characterise.decoding_margin("bit_errors = 1\nmargin_mv = 5.5\n"), 0.0)
        self.assertEqual(characterise.decoding_margin("bit_errors = 2\nmargin_mv = -3.0\n"), -3.0)

    def test_missing_count(self):
        with self.assertRaises(characterise.BenchError):
            characterise.decoding_margin("margin_mv = 5.5\n")


class DeckText(unittest.TestCase):

    def test_includes_after_the_title(self):
        text = characterise.deck_text("title line\n.include circuits/kw_ifamp.spice\n.end\n", "/h.spice", "/n.spice")
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["title line", ".include /h.spice", ".include /n.spice"])
        self.assertTrue(lines[3].endswith("circuits/kw_ifamp.spice") and lines[3].split()[1].startswith("/"))

    def test_parameters_after_the_netlist(self):
        text = characterise.deck_text("title line\n.end\n", "/h.spice", "/n.spice", {"vif_cm": 0.93, "rif_diff": 33e3})
        self.assertEqual(text.splitlines()[3:6], [".param rif_diff = 33000.0", ".param vif_cm = 0.93", ".end"])


class SourceParameters(unittest.TestCase):

    def test_known_source(self):
        source = characterise.source_parameters("rout_kohm = 33.086\nvout_cm = 0.93005\n")
        self.assertEqual(source, {"rif_diff": 33086.0, "vif_cm": 0.93005})

    def test_missing_line(self):
        with self.assertRaises(characterise.BenchError):
            characterise.source_parameters("rout_kohm = 33.086\n")


class CommittedParameters(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_read(self):
        path = self.write("# generated\nDET_K = 9.5\n\nSLC_HYST = 0.0035\n")
        self.assertEqual(characterise.read_parameters(path), {"DET_K": 9.5, "SLC_HYST": 0.0035})

    def test_unreadable_files(self):
        for text in ("", "# only a comment\n", "DET_K 9.5\n", "DET_K = nine\n", "DET_K = 9.5\nDET_K = 9.6\n"):
            with self.subTest(text=text):
                with self.assertRaises(characterise.BenchError):
                    characterise.read_parameters(self.write(text))
        with self.assertRaises(characterise.BenchError):
            characterise.read_parameters("/nonexistent/parameters_ss.txt")

    def test_gain_in_db_against_two_percent_of_the_gain(self):
        self.assertAlmostEqual(characterise.drift("IF1_GAIN_DB", 14.0 + 20 * math.log10(1.02), 14.0), 1.0, places=6)
        self.assertAlmostEqual(characterise.drift("IF1_GAIN_DB", 14.0 - 20 * math.log10(2), 14.0), 25.0, places=6)

    def test_relative_parameters(self):
        self.assertAlmostEqual(characterise.drift("DET_F1", 5.05e6, 5e6), 0.5, places=6)
        self.assertAlmostEqual(characterise.drift("SLC_Q", 1e-10, 2e-10), 25.0, places=6)

    def test_levels_near_zero_against_a_fifth_of_a_millivolt(self):
        self.assertAlmostEqual(characterise.drift("SLC_OFFSET", 0.1e-3, -0.1e-3), 1.0, places=6)
        self.assertAlmostEqual(characterise.drift("SLC_HYST", 3.5e-3, 3.55e-3), 0.25, places=6)

    def test_unknown_or_zero_fails(self):
        with self.assertRaises(characterise.BenchError):
            characterise.drift("DET_GAIN", 1.0, 1.0)
        with self.assertRaises(characterise.BenchError):
            characterise.drift("DET_K", 1.0, 0.0)

    def test_worst_in_either_order(self):
        fitted = {"DET_K": 10.0, "SLC_OFFSET": 0.0, "MIX_GAIN_DB": 12.0}
        for committed in ({"DET_K": 10.1, "SLC_OFFSET": 0.3e-3, "MIX_GAIN_DB": 12.0},
                          {"MIX_GAIN_DB": 12.0, "SLC_OFFSET": -0.3e-3, "DET_K": 10.1}):
            with self.subTest(committed=committed):
                ratio, name = characterise.worst_drift(committed, fitted)
                self.assertEqual(name, "SLC_OFFSET")
                self.assertAlmostEqual(ratio, 1.5, places=6)
        ratio, name = characterise.worst_drift({"DET_K": 10.5, "SLC_OFFSET": 0.1e-3, "MIX_GAIN_DB": 12.0}, fitted)
        self.assertEqual(name, "DET_K")
        self.assertAlmostEqual(ratio, 2.5, places=6)

    def test_missing_parameter_fails(self):
        fitted = {"DET_K": 10.0, "SLC_OFFSET": 0.0}
        with self.assertRaises(characterise.BenchError):
            characterise.worst_drift({"DET_K": 10.0}, fitted)
        with self.assertRaises(characterise.BenchError):
            characterise.worst_drift(dict(fitted, DET_F1=5e6), fitted)

    def test_every_fitted_parameter_has_a_tolerance(self):
        with open(os.path.join(ROOT, "model", "parameters_ss.txt")) as handle:
            names = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}
        self.assertEqual(names, set(characterise.TOLERANCES))


if __name__ == "__main__":
    unittest.main()
