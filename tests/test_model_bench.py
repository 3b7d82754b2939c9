import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import model  # noqa: E402
from deck import DeckError  # noqa: E402

CELLS = os.path.join(HERE, "cases", "model_atten_cells.spice")


class AttenuatorLayout(unittest.TestCase):
    def test_capacitors_are_sorted_by_what_they_join(self):
        found, tap = model.attenuator_layout(CELLS)
        expected = {"cpar0": 10e-15, "cbridge0": 5e-15, "cxpar_u": 2e-15, "cpar2": 4e-15, "cbus": 5e-15,
                    "cstage_l": 7e-15, "cpar3": 1e-15, "cpar5": 1e-15, "cnodebus3": 0.4e-15}
        for name, value in found.items():
            self.assertAlmostEqual(value, expected.get(name, 0.0), delta=1e-20, msg=name)
        self.assertEqual(tap, "xdut.xatt.x59.msky130_fd_pr__nfet_01v8")

    def test_missing_cell_or_tap_fails(self):
        folder = tempfile.mkdtemp()
        try:
            with open(CELLS) as handle:
                text = handle.read()
            cases = {
                "no_cell.spice": text.replace("bluvane_atten", "bluvane_other"),
                "no_tap.spice": text.replace("X59 n0p gs0p OUTP", "X59 n1p gs1p OUTP"),
                "garbled.spice": text.replace("Cw0 n0p VSS 10f", "Cw0 n0p VSS ten"),
            }
            for name, body in cases.items():
                path = os.path.join(folder, name)
                with open(path, "w") as handle:
                    handle.write(body)
                with self.assertRaises(DeckError, msg=name):
                    model.attenuator_layout(path)
            with self.assertRaises(DeckError):
                model.attenuator_layout(os.path.join(folder, "absent.spice"))
        finally:
            shutil.rmtree(folder)

    def test_spice_numbers(self):
        self.assertAlmostEqual(model.spice_number("3.665e-16"), 3.665e-16, delta=1e-22)
        self.assertAlmostEqual(model.spice_number("12f"), 12e-15, delta=1e-22)
        self.assertAlmostEqual(model.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(model.spice_number("2m"), 2e-3)


class BalanceGain(unittest.TestCase):
    def test_crossing_is_interpolated(self):
        gains = [17.0 + 0.5 * code for code in range(16)]
        levels = [gain - 20.7 for gain in gains]
        self.assertAlmostEqual(model.balance_gain(gains, levels), 20.7)
        levels = [gain - 18.3 for gain in gains]
        self.assertAlmostEqual(model.balance_gain(gains, levels), 18.3)

    def test_no_crossing_uses_the_mean_offset(self):
        gains = [17.0 + 0.5 * code for code in range(16)]
        self.assertAlmostEqual(model.balance_gain(gains, [gain - 25.0 for gain in gains]), 25.0)
        self.assertAlmostEqual(model.balance_gain(gains, [gain - 10.0 for gain in gains]), 10.0)


class Decks(unittest.TestCase):
    def test_switch_deck_drives_each_kind_both_ways(self):
        lines = model.switch_lines()
        for key in model.SWITCH_KINDS:
            self.assertIn("XS%son " % key, lines)
            self.assertIn("XS%soff " % key, lines)
        self.assertIn("ron_tap", lines)

    def test_device_deck_flips_the_pmos_bias(self):
        bias = {}
        for key in model.DEVICE_SIZES:
            bias[key + "_vgs"] = 0.8
            bias[key + "_vds"] = 0.6
        lines = model.device_ac_lines(bias)
        self.assertIn("VGm1g gm1g 0 dc 0.850000 ac 1", lines)
        self.assertIn("VGm2g gm2g 0 dc 2.450000 ac 1", lines)
        self.assertIn("VDm5d dm5d 0 dc 1.050000 ac 1", lines)


if __name__ == "__main__":
    unittest.main()
