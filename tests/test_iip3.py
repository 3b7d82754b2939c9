import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, TOOLS)

import iip3  # noqa: E402
import spicerun  # noqa: E402

# y = a1 x + a3 x^3 behind a matched 75 ohm source, so the amplitude at x is half the open-circuit one
A1, A3 = 8.0, 50.0
CLOSED_FORM_DBM = 10 * math.log10(4 / 3 * A1 / A3 / 150) + 30
WINDOW = (20e-9, 40e-9)


def command(tool, *arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, tool), *arguments], capture_output=True, text=True)


class CubicStageTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="iip3")
        cls.folder = cls.scratch.name
        spicerun.run_deck(os.path.join(CASES, "iip3_cubic.sp"), cls.folder)
        cls.raw = os.path.join(cls.folder, "iip3.raw")
        cls.runs = [(-30.0, cls.raw, 0), (-35.0, cls.raw, 1), (-40.0, cls.raw, 2)]

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def measure(self, node, runs=None):
        return iip3.from_raw(runs or self.runs, node, *WINDOW)

    def test_expanding_cubic(self):
        result = self.measure("ypos")
        self.assertTrue(result.passed, result.failures)
        self.assertAlmostEqual(result.iip3_dbm, CLOSED_FORM_DBM, delta=0.3)
        self.assertAlmostEqual(result.fundamental_slope, 1.0, delta=0.02)
        self.assertAlmostEqual(result.im3_slope, 3.0, delta=0.02)

    def test_sign_of_a3_does_not_matter(self):
        expanding = self.measure("ypos")
        compressing = self.measure("yneg")
        self.assertTrue(compressing.passed, compressing.failures)
        self.assertAlmostEqual(compressing.iip3_dbm, CLOSED_FORM_DBM, delta=0.3)
        self.assertAlmostEqual(compressing.iip3_dbm, expanding.iip3_dbm, delta=0.1)

    def test_input_level_counts(self):
        # Naming the runs 3 dB higher moves IIP3 by exactly 3 dB
        shifted = [(level + 3, path, plot) for level, path, plot in self.runs]
        self.assertAlmostEqual(self.measure("ypos", shifted).iip3_dbm - self.measure("ypos").iip3_dbm, 3.0, places=6)

    def test_linear_stage_fails(self):
        result = self.measure("ylin")
        self.assertFalse(result.passed)
        self.assertIn("numerical floor", " ".join(result.failures))
        result = command("iip3.py", "--run", "-30", self.raw, "0", "--run", "-35", self.raw, "1", "--run", "-40", self.raw, "2",
                         "--out", "ylin",
                         "--t0", str(WINDOW[0]), "--t1", str(WINDOW[1]), "--name", "iip3")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("numerical floor", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_two_levels_are_not_enough(self):
        for runs in (self.runs[:1], self.runs[:2]):
            with self.assertRaisesRegex(iip3.InterceptError, "3 or more input levels"):
                self.measure("ypos", runs)

    def test_one_period_is_not_enough(self):
        with self.assertRaisesRegex(iip3.InterceptError, "two or more"):
            iip3.from_raw(self.runs, "ypos", 20e-9, 35e-9)

    def test_command_line(self):
        result = command("iip3.py", "--run", "-35", self.raw, "1", "--run", "-40", self.raw, "2", "--run", "-30", self.raw, "0",
                         "--out", "yneg",
                         "--t0", str(WINDOW[0]), "--t1", str(WINDOW[1]), "--name", "iip3")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
        self.assertEqual(len(figures), 1)
        self.assertEqual(figures[0][0], "iip3")
        self.assertAlmostEqual(float(figures[0][1]), CLOSED_FORM_DBM, delta=0.3)

    def test_missing_and_garbled(self):
        garbled = os.path.join(self.folder, "garbled.raw")
        with open(garbled, "w") as handle:
            handle.write("Title: two tones\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\n")
        absent = os.path.join(self.folder, "absent.raw")
        for runs, message in (((absent, self.raw), "no such raw file"), ((self.raw, garbled), "truncated")):
            result = command("iip3.py", "--run", "-30", runs[0], "--run", "-35", runs[1], "--run", "-40", self.raw, "2",
                             "--out", "ypos",
                             "--t0", str(WINDOW[0]), "--t1", str(WINDOW[1]), "--name", "iip3")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)
            self.assertNotIn(" = ", result.stdout)


class SyntheticSpectrumTest(unittest.TestCase):
    """Waveforms built from chosen tone and product amplitudes on an uneven time grid."""

    @staticmethod
    def waveform(level_dbm, low_dbc, high_dbc, im3_slope=3.0):
        generator = np.random.default_rng(11)
        time = np.cumsum(generator.uniform(1e-12, 4e-12, 16000))
        tone = 0.1 * 10 ** ((level_dbm + 30) / 20)
        backoff = (level_dbm + 30) * (im3_slope - 1)
        low = tone * 10 ** ((low_dbc + backoff) / 20)
        high = tone * 10 ** ((high_dbc + backoff) / 20)
        wave = (tone * np.cos(2 * np.pi * 400e6 * time) + tone * np.cos(2 * np.pi * 500e6 * time + 1)
                + low * np.cos(2 * np.pi * 300e6 * time) + high * np.cos(2 * np.pi * 600e6 * time))
        return time, wave

    def spectra(self, low_dbc, high_dbc, im3_slope=3.0, extra=None):
        result = []
        for level in (-30.0, -35.0, -40.0):
            time, wave = self.waveform(level, low_dbc, high_dbc, im3_slope)
            if extra is not None:
                wave = wave + extra(time)
            result.append(iip3.spectrum(time, wave, level, 10e-9, 30e-9))
        return result

    def test_spur_beside_a_product_is_floor(self):
        # a spur 50 MHz from the 300 MHz product, 3 dB under it at the lowest level
        spur = 10 ** ((-40 + 30) / 20) * 0.1 * 10 ** ((-60 - 20 - 3) / 20)
        spectra = self.spectra(-60, -70, extra=lambda time: spur * np.cos(2 * np.pi * 350e6 * time))
        result = iip3.intercept(spectra)
        self.assertFalse(result.passed)
        self.assertIn("IM3 at -40 dBm is at the numerical floor", " ".join(result.failures))

    def test_worse_product_is_used(self):
        # IM3 of -60 dBc at -30 dBm gives IIP3 = -30 + 60 / 2 = 0 dBm
        for low, high in ((-60, -70), (-70, -60)):
            result = iip3.intercept(self.spectra(low, high))
            self.assertTrue(result.passed, result.failures)
            self.assertAlmostEqual(result.iip3_dbm, 0.0, delta=0.01)

    def test_order_of_levels(self):
        forward = iip3.intercept(self.spectra(-60, -70))
        backward = iip3.intercept(list(reversed(self.spectra(-60, -70))))
        self.assertAlmostEqual(forward.iip3_dbm, backward.iip3_dbm, places=9)

    def test_floor_is_judged_on_the_followed_product(self):
        # Product 0 is the larger one at -40 dBm and so the one followed; at -30 dBm it lies 5 dB over
        # the floor while product 1 stands 40 dB clear. Only the followed product may decide.
        def level(dbm, im3, floor):
            return iip3.Spectrum(dbm, (dbm - 10.0, dbm - 10.0), im3, floor)

        spectra = [level(-40.0, (-150.0, -165.0), -170.0), level(-35.0, (-135.0, -130.0), -150.0),
                   level(-30.0, (-120.0, -85.0), -125.0)]
        result = iip3.intercept(spectra)
        self.assertFalse(result.passed)
        self.assertIn("IM3 at -30 dBm is at the numerical floor (-120.0 dB", " ".join(result.failures))
        clear = [level(-40.0, (-150.0, -165.0), -170.0), level(-35.0, (-135.0, -130.0), -150.0),
                 level(-30.0, (-120.0, -85.0), -135.0)]
        self.assertTrue(iip3.intercept(clear).passed, iip3.intercept(clear).failures)

    def test_wrong_slope_fails(self):
        result = iip3.intercept(self.spectra(-60, -70, im3_slope=2.0))
        self.assertFalse(result.passed)
        self.assertIn("IM3 slope 2.0", " ".join(result.failures))


if __name__ == "__main__":
    unittest.main()
