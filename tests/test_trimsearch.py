import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trimsearch  # noqa: E402


def linear(level8, step=0.5):
    return [level8 + step * (code - 8) for code in range(16)]


class CalibratedCode(unittest.TestCase):
    def test_every_offset_lands_within_a_step_below_the_threshold(self):
        for threshold in (0.0, 0.25):
            for hundredths in range(-350, 401, 5):
                levels = linear(hundredths / 100.0)
                code = trimsearch.calibrated_code(levels, threshold)
                if levels[0] <= threshold and levels[15] > threshold:
                    self.assertLessEqual(levels[code], threshold)
                    self.assertGreater(levels[code] + 0.5, threshold, (hundredths, code))

    def test_known_answers(self):
        self.assertEqual(trimsearch.calibrated_code(linear(-0.2)), 8)
        self.assertEqual(trimsearch.calibrated_code(linear(0.8)), 6)
        self.assertEqual(trimsearch.calibrated_code(linear(-1.8)), 11)
        self.assertEqual(trimsearch.calibrated_code(linear(-2.2)), 12)
        self.assertEqual(trimsearch.calibrated_code(linear(-0.2), 0.5), 9)

    def test_rails(self):
        self.assertEqual(trimsearch.calibrated_code(linear(10.0)), 0)
        self.assertEqual(trimsearch.calibrated_code(linear(-10.0)), 15)

    def test_larger_output_clears_the_bit(self):
        levels = linear(-0.2)
        levels[8] = 5.0
        self.assertLess(trimsearch.calibrated_code(levels), 8)
        levels = linear(-0.2)
        levels[12] = -5.0
        self.assertGreaterEqual(trimsearch.calibrated_code(levels), 12)

    def test_bad_tables_fail(self):
        with self.assertRaises(ValueError):
            trimsearch.calibrated_code([0.0] * 15)
        with self.assertRaises(ValueError):
            trimsearch.calibrated_code([float("nan")] * 16)


class AcCopy(unittest.TestCase):
    def test_reference_is_five_times_each_generator_half_through_50_ohm(self):
        lines = trimsearch.reference_lines(0.5).splitlines()
        self.assertEqual(lines, ["IREFP 0 REFP dc 0 ac 0.05", "IREFN REFN 0 dc 0 ac 0.05"])
        self.assertIn("ac 0.001", trimsearch.reference_lines(0.01))

    def test_level_compares_output_detector_over_reference(self):
        line = trimsearch.level_lines(3)
        self.assertIn("v(xdut.xdetout.ap, xdut.xdetout.an)/v(xdut.xdetref.ap, xdut.xdetref.an)", line)
        self.assertIn('echo "level3 = $&level"', line)

    def test_levels_read_back_in_code_order(self):
        log = "".join("level%d = %g\n" % (code, 0.1 * code - 0.75) for code in reversed(range(16)))
        log += "level4 = -0.3\n"
        levels = trimsearch.read_levels(log)
        self.assertAlmostEqual(levels[0], -0.75)
        self.assertAlmostEqual(levels[15], 0.75)
        self.assertAlmostEqual(levels[4], -0.3)
        self.assertEqual(trimsearch.calibrated_code(levels), 7)

    def test_missing_or_garbled_levels_fail(self):
        log = "".join("level%d = %g\n" % (code, 0.1 * code) for code in range(15))
        with self.assertRaises(ValueError):
            trimsearch.read_levels(log)
        with self.assertRaises(ValueError):
            trimsearch.read_levels(log + "level15 = nan-ish\n")
        with self.assertRaises(ValueError):
            trimsearch.read_levels("")

    def test_judged_codes(self):
        self.assertEqual(trimsearch.judged_codes(8), [7, 8, 9])
        self.assertEqual(trimsearch.judged_codes(0), [0, 1])
        self.assertEqual(trimsearch.judged_codes(15), [14, 15])
        for bad in (-1, 16, 8.0, "8", None, True):
            with self.assertRaises(ValueError):
                trimsearch.judged_codes(bad)

    def test_command_line(self):
        tool = os.path.join(os.path.dirname(__file__), "..", "tools", "trimsearch.py")
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.txt")
            with open(good, "w") as handle:
                handle.writelines("%d %.2f\n" % (code, level) for code, level in enumerate(linear(-1.0)))
            result = subprocess.run([sys.executable, tool, good], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0)
            self.assertEqual(result.stdout.strip(), "code = 10")
            garbled = os.path.join(folder, "garbled.txt")
            with open(garbled, "w") as handle:
                handle.write("0 19.0\n1 nineteen\n")
            result = subprocess.run([sys.executable, tool, garbled], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            result = subprocess.run([sys.executable, tool, os.path.join(folder, "missing.txt")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("error", result.stderr)


if __name__ == "__main__":
    unittest.main()
