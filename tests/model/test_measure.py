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


if __name__ == "__main__":
    unittest.main()
