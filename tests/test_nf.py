import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, TOOLS)

import nf  # noqa: E402
import spicerun  # noqa: E402


def command(tool, *arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, tool), *arguments], capture_output=True, text=True)


class NoiseFigureTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="nf")
        cls.folder = cls.scratch.name
        spicerun.run_deck(os.path.join(CASES, "nf_pad.sp"), cls.folder)
        spicerun.run_deck(os.path.join(CASES, "nf_shunt.sp"), cls.folder)
        spicerun.run_deck(os.path.join(CASES, "nf_reactive.sp"), cls.folder)
        cls.pad = os.path.join(cls.folder, "pad.raw")
        cls.rc = os.path.join(cls.folder, "rc.raw")
        cls.rl = os.path.join(cls.folder, "rl.raw")
        cls.shunt = os.path.join(cls.folder, "shunt.raw")

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def test_matched_pad_equals_its_loss(self):
        value, _ = nf.from_raw(self.pad, 600e6)
        self.assertAlmostEqual(value, 7.3, delta=0.05)

    def test_between_points(self):
        value, _ = nf.from_raw(self.pad, 550e6)
        self.assertAlmostEqual(value, 7.3, delta=0.05)

    def test_shunt_resistor(self):
        # F = 1 + Rs / Rshunt for a noiseless source into a lone shunt
        value, density = nf.from_raw(self.shunt, 600e6)
        self.assertAlmostEqual(value, 10 * math.log10(1.5), delta=0.05)
        self.assertAlmostEqual(density, math.sqrt(4 * nf.BOLTZMANN * 290 * 37.5), delta=1e-12)

    def test_band_worst_at_either_edge(self):
        # F = 1 + R Rs / |Z|^2 peaks at 860 MHz with the series C and at 170 MHz with the series L
        expected = 10 * math.log10(1 + 150 * 75 / (150 ** 2 * (1 + (170 / 860) ** 2)))
        for path, edge in ((self.rc, 860e6), (self.rl, 170e6)):
            value, freq = nf.band_worst(path, 170e6, 860e6)
            self.assertAlmostEqual(value, expected, delta=0.02)
            self.assertAlmostEqual(freq, edge, delta=1e3)

    def test_band_worst_inside(self):
        # a band that stops short of the worst edge reads its own edge, between the run's points
        value, freq = nf.band_worst(self.rc, 170e6, 605e6)
        expected = 10 * math.log10(1 + 150 * 75 / (150 ** 2 * (1 + (170 / 605) ** 2)))
        self.assertAlmostEqual(freq, 605e6, delta=1e3)
        self.assertAlmostEqual(value, expected, delta=0.02)

    def test_band_outside_or_empty(self):
        with self.assertRaisesRegex(nf.NoiseFigureError, "outside the noise run"):
            nf.band_worst(self.rc, 100e6, 860e6)
        with self.assertRaisesRegex(nf.NoiseFigureError, "is empty"):
            nf.band_worst(self.rc, 860e6, 170e6)

    def test_formula(self):
        density = math.sqrt(4 * nf.BOLTZMANN * 290 * 75)
        self.assertAlmostEqual(nf.noise_figure_db(density), 10 * math.log10(2), places=9)
        self.assertAlmostEqual(nf.noise_figure_db(density, source_ohms=150), 10 * math.log10(1.5), places=9)

    def test_outside_the_run(self):
        with self.assertRaisesRegex(nf.NoiseFigureError, "outside the noise run"):
            nf.from_raw(self.pad, 900e6)

    def test_command_line(self):
        result = command("nf.py", "--raw", self.pad, "--freq", "600e6", "--name", "nf")
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "nf")
        self.assertAlmostEqual(float(value), 7.3, delta=0.05)

    def test_missing_and_garbled(self):
        garbled = os.path.join(self.folder, "garbled.raw")
        with open(garbled, "w") as handle:
            handle.write("Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n")
        for path, message in ((os.path.join(self.folder, "absent.raw"), "no such raw file"), (garbled, "truncated")):
            result = command("nf.py", "--raw", path, "--freq", "600e6", "--name", "nf")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)
            self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
