import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trimsearch  # noqa: E402


def linear(g8, step=0.5):
    return [g8 + step * (code - 8) for code in range(16)]


class CalibratedCode(unittest.TestCase):
    def test_every_offset_lands_within_half_a_step(self):
        for hundredths in range(-350, 401, 5):
            gains = linear(20.0 + hundredths / 100.0)
            code = trimsearch.calibrated_code(gains)
            if gains[0] <= 20.25 and gains[15] > 20.25:
                self.assertLessEqual(gains[code], 20.25)
                self.assertGreater(gains[code] + 0.5, 20.25, (hundredths, code))

    def test_known_answers(self):
        self.assertEqual(trimsearch.calibrated_code(linear(20.0)), 8)
        self.assertEqual(trimsearch.calibrated_code(linear(21.0)), 6)
        self.assertEqual(trimsearch.calibrated_code(linear(18.0)), 12)

    def test_rails(self):
        self.assertEqual(trimsearch.calibrated_code(linear(30.0)), 0)
        self.assertEqual(trimsearch.calibrated_code(linear(10.0)), 15)

    def test_larger_output_clears_the_bit(self):
        gains = linear(20.0)
        gains[8] = 25.0
        self.assertLess(trimsearch.calibrated_code(gains), 8)
        gains = linear(20.0)
        gains[12] = 15.0
        self.assertGreaterEqual(trimsearch.calibrated_code(gains), 12)

    def test_bad_tables_fail(self):
        with self.assertRaises(ValueError):
            trimsearch.calibrated_code([20.0] * 15)
        with self.assertRaises(ValueError):
            trimsearch.calibrated_code([float("nan")] * 16)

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
                handle.writelines("%d %.2f\n" % (code, gain) for code, gain in enumerate(linear(19.0)))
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
