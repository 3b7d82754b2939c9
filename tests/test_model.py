import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import modelcheck  # noqa: E402

IDEAL = os.path.join(HERE, "cases", "model_ideal.txt")
STEP_DB = 20 * 0.30102999566  # a factor of 2


def compile_model(folder):
    vvp = os.path.join(folder, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, os.path.join(ROOT, "model", "bluvane_model.sv"),
                    os.path.join(ROOT, "model", "bluvane_model_sweep.sv")], check=True, capture_output=True)
    return vvp


def edited(folder, changes, drop=(), extra=""):
    """A copy of the ideal parameter set with some values changed, some names dropped and lines added."""
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in drop:
                continue
            if fields and fields[0] in changes:
                line = "%s %r\n" % (fields[0], changes[fields[0]])
            lines.append(line)
    path = os.path.join(folder, "params_%d.txt" % len(os.listdir(folder)))
    with open(path, "w") as handle:
        handle.writelines(lines)
        handle.write(extra)
    return path


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = compile_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def gains(self, params, points):
        return [item[0] for item in modelcheck.run_model(self.vvp, params, points)]

    def test_ideal_stages_give_a_known_gain(self):
        # LNA2 at -(g2 Rf - 1) = -2, LNA1 at 6 mS over 3/Rf = 2, node 0 at one half: 2, so 6.02 dB
        self.assertAlmostEqual(self.gains(IDEAL, [(63, 0, 1, 0, 600e6)])[0], STEP_DB, places=3)

    def test_every_ladder_step_is_a_factor_of_two(self):
        gains = self.gains(IDEAL, [(63, 0, 1, code, 600e6) for code in range(6)])
        for code in range(5):
            self.assertAlmostEqual(gains[code] - gains[code + 1], STEP_DB, places=3)

    def test_doubled_gm_moves_the_gain_as_the_equations_say(self):
        # gm6 doubled: the upper half's g2 Rf = 5, LNA2 -4, LNA1 6 mS over 5 mS, so 4.8 against the
        # lower half's 4, and node 0 takes half their mean: 2.2
        params = edited(self.folder, {"m6_gm": 4e-3})
        gain = self.gains(params, [(63, 0, 1, 0, 600e6)])[0]
        self.assertAlmostEqual(gain, 20 * 0.342422681, places=3)
        self.assertGreater(modelcheck.gain_error([gain], [STEP_DB]), 0.5)

    def test_doubled_series_unit_breaks_the_step(self):
        params = edited(self.folder, {"cser": 2e-18})
        gains = self.gains(params, [(63, 0, 1, 4, 600e6), (63, 0, 1, 5, 600e6)])
        self.assertGreater(abs(gains[0] - gains[1] - STEP_DB), 0.5)

    def test_swapped_string_bases_are_caught(self):
        # the low-gain base in the high-gain string halves Rf: g2 Rf = 1.5, LNA2 -0.5, LNA1 6 mS over
        # 3 mS, so 1 and a half of it at node 0
        params = edited(self.folder, {"rbase_hi": 500.0, "rbase_lo": 1000.0})
        gain = self.gains(params, [(63, 0, 1, 0, 600e6)])[0]
        self.assertAlmostEqual(gain, -STEP_DB, places=3)
        self.assertGreater(modelcheck.gain_error([gain], [STEP_DB]), 0.5)

    def test_low_gain_mode_joins_the_low_string(self):
        # both strings of vanishing segments in parallel: 1000 // 500 ohm, g2 Rf = 1, LNA2 at 0
        gain = self.gains(IDEAL, [(63, 63, 0, 0, 600e6)])[0]
        self.assertLess(gain, -100.0)

    def test_nf_and_iip3_follow_the_calibrated_code(self):
        figures = modelcheck.run_model(self.vvp, IDEAL, [(63, 0, 1, 3, 600e6)])[0]
        self.assertAlmostEqual(figures[1], 3.5, places=6)
        self.assertAlmostEqual(figures[2], -7.25, places=6)
        # 2 dB more LNA gain than the calibrated state takes 2 dB off the input intercept
        params = edited(self.folder, {"cal_seg": 62, "rseg_hi0": 1000.0, "coff_hp": 1e-30, "coff_hn": 1e-30})
        low, high = modelcheck.run_model(self.vvp, params, [(62, 0, 1, 0, 600e6), (63, 0, 1, 0, 600e6)])
        self.assertAlmostEqual(high[2] - low[2], -(high[0] - low[0]), places=6)
        self.assertGreater(low[0] - high[0], 1.0)

    def test_frequency_outside_the_range_fails(self):
        with self.assertRaises(modelcheck.ModelError):
            self.gains(IDEAL, [(63, 0, 1, 0, 20e9)])

    def test_missing_file_fails(self):
        with self.assertRaises(modelcheck.ModelError):
            self.gains(os.path.join(self.folder, "absent.txt"), [(63, 0, 1, 0, 600e6)])

    def test_missing_name_fails(self):
        params = edited(self.folder, {}, drop=("cser",))
        with self.assertRaisesRegex(modelcheck.ModelError, "cser"):
            self.gains(params, [(63, 0, 1, 0, 600e6)])

    def test_garbled_lines_fail(self):
        for extra in ("m9_gm 1e-3 2e-3\n", "m9_gm one\n", "m9_gm\n", "m9_gm nan\n", "m9_gm 1e-3x\n"):
            params = edited(self.folder, {}, extra=extra)
            with self.assertRaises(modelcheck.ModelError, msg=extra):
                self.gains(params, [(63, 0, 1, 0, 600e6)])


class Comparison(unittest.TestCase):
    def test_largest_gap_in_both_orders(self):
        self.assertAlmostEqual(modelcheck.gain_error([20.0, 21.0], [20.1, 20.3]), 0.7)
        self.assertAlmostEqual(modelcheck.gain_error([21.0, 20.0], [20.3, 20.1]), 0.7)
        self.assertAlmostEqual(modelcheck.gain_error([20.3, 20.1], [21.0, 20.0]), 0.7)

    def test_sign_does_not_hide_a_gap(self):
        self.assertAlmostEqual(modelcheck.gain_error([19.0, 20.0], [20.0, 20.0]), 1.0)

    def test_unequal_or_empty_lists_fail(self):
        with self.assertRaises(modelcheck.ModelError):
            modelcheck.gain_error([20.0], [20.0, 21.0])
        with self.assertRaises(modelcheck.ModelError):
            modelcheck.gain_error([], [])

    def test_non_numbers_fail(self):
        with self.assertRaises(modelcheck.ModelError):
            modelcheck.gain_error([float("nan")], [20.0])

    def test_gain_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            model = os.path.join(folder, "model.txt")
            transistors = os.path.join(folder, "transistors.txt")
            with open(model, "w") as handle:
                handle.writelines("%d %.2f %.2f\n" % (code, 17.0 + 0.5 * code, 8.0 + 0.4 * code) for code in range(16))
            with open(transistors, "w") as handle:
                handle.writelines("%d %.2f %.2f\n" % (code, 17.0 + 0.5 * code + (0.3 if code == 5 else 0.0),
                                                      8.0 + 0.4 * code - (0.45 if code == 9 else 0.0)) for code in range(16))
            result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "modelcheck.py"), model, transistors],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.strip(), "gain_error_db = 0.450")
            with open(transistors, "w") as handle:
                handle.writelines("%d 17.0 8.0\n" % code for code in range(15))
            result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "modelcheck.py"), model, transistors],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            modelcheck.write_params(path, {"m1_gm": 7.3e-3, "cx": 2.95e-13}, "written by a test")
            self.assertEqual(modelcheck.read_params(path), {"m1_gm": 7.3e-3, "cx": 2.95e-13})

    def test_bad_values_are_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            for params in ({"m1_gm": float("nan")}, {"m1 gm": 1.0}, {"m1_gm": "7e-3"}):
                with self.assertRaises(modelcheck.ModelError):
                    modelcheck.write_params(path, params, "written by a test")
            for text in ("m1_gm 7e-3 8e-3\n", "m1_gm x\n", "# heading only\n", "m1_gm inf\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(modelcheck.ModelError, msg=text):
                    modelcheck.read_params(path)
            with self.assertRaises(modelcheck.ModelError):
                modelcheck.read_params(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()
