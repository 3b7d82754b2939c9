import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import overload  # noqa: E402
import ramp  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
import stress  # noqa: E402
from deck import DeckError  # noqa: E402
from report import MeasureError  # noqa: E402

BUFFERS_DECK = os.path.join(CASES, "ramp_buffers.sp")


class BufferScanTest(unittest.TestCase):
    """A kit buffer at 1.8 V beside a cell whose off device spans 1.2 V, then 1.4 V."""

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="ramp")
        cls.folder = cls.scratch.name
        spicerun.run_deck(BUFFERS_DECK, cls.folder)
        cls.listing = stress.read_listing(os.path.join(cls.folder, "buffers.list"))

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def copy(self, name):
        target = os.path.join(self.folder, "copy_" + name)
        shutil.copy(os.path.join(self.folder, name), target)
        return target

    def test_buffer_names(self):
        self.assertEqual(ramp.kit_buffers(BUFFERS_DECK), ["xbuf"])
        expected = ["xbs%d" % bit for bit in range(6)] + ["xba%d" % bit for bit in range(6)] + ["xbm", "xbc"]
        self.assertLessEqual(set(expected), set(ramp.kit_buffers()))

    def test_buffers_set_aside(self):
        kept = ramp.product_transistors(self.listing, ["xbuf"])
        self.assertEqual([transistor.device for transistor in kept], ["xdut.xm1"])
        record, blocks = ramp.scan(kept, self.copy("low.raw"), "low")
        self.assertEqual((record.device, record.pair), ("xdut.xm1", "vds"))
        self.assertAlmostEqual(record.value, 1.2, delta=1e-3)
        self.assertEqual(list(blocks), ["xdut"])
        self.assertEqual(blocks["xdut"].value, record.value)

    def test_buffer_alone_would_win(self):
        plot = rawfile.select(rawfile.read(os.path.join(self.folder, "low.raw")), "tran")
        record = stress.worst_in_plot(self.listing, plot, "all")
        self.assertTrue(record.device.startswith("xbuf."))
        self.assertAlmostEqual(record.value, 1.8, delta=1e-3)

    def test_scan_removes_raw(self):
        path = self.copy("high.raw")
        kept = ramp.product_transistors(self.listing, ["xbuf"])
        record, _ = ramp.scan(kept, path, "high")
        self.assertAlmostEqual(record.value, 1.4, delta=1e-3)
        self.assertFalse(os.path.exists(path))

    def test_worst_of_runs_both_orders(self):
        kept = ramp.product_transistors(self.listing, ["xbuf"])
        low, low_blocks = ramp.scan(kept, self.copy("low.raw"), "low")
        high, high_blocks = ramp.scan(kept, self.copy("high.raw"), "high")
        self.assertIs(stress.merge_blocks([low_blocks, high_blocks])["xdut"], high_blocks["xdut"])
        self.assertIs(stress.merge_blocks([high_blocks, low_blocks])["xdut"], high_blocks["xdut"])
        self.assertIs(stress.worst_of([low, high]), high)
        self.assertIs(stress.worst_of([high, low]), high)
        self.assertEqual(stress.worst_of([low, high]).run, "high")

    def test_save_lines_cover_the_scan(self):
        kept = ramp.product_transistors(self.listing, ["xbuf"])
        lines = ramp.save_lines(kept, per_line=1).splitlines()
        self.assertEqual(lines, [".save v(in)", ".save v(out)"])
        lines = ramp.save_lines(self.listing).splitlines()
        self.assertEqual(len(lines), 1)
        self.assertIn("v(xbuf.a_27_47#)", lines[0].split())
        self.assertNotIn("v(0)", lines[0].split())

    def test_missing_buffer_fails(self):
        with self.assertRaisesRegex(ramp.RampError, "xnone"):
            ramp.product_transistors(self.listing, ["xbuf", "xnone"])

    def test_nothing_left_fails(self):
        buffers_only = [transistor for transistor in self.listing if transistor.device.startswith("xbuf.")]
        with self.assertRaisesRegex(ramp.RampError, "no MOS device is left"):
            ramp.product_transistors(buffers_only, ["xbuf"])

    def test_missing_and_garbled_inputs_fail(self):
        with self.assertRaisesRegex(ramp.RampError, "absent.sp"):
            ramp.kit_buffers(os.path.join(self.folder, "absent.sp"))
        with self.assertRaisesRegex(ramp.RampError, "no kit buffer"):
            ramp.kit_buffers(os.path.join(CASES, "stress_kit.sp"))
        kept = ramp.product_transistors(self.listing, ["xbuf"])
        with self.assertRaises(MeasureError):
            ramp.scan(kept, os.path.join(self.folder, "absent.raw"), "absent")
        garbled = os.path.join(self.folder, "garbled.raw")
        with open(garbled, "w") as handle:
            handle.write("Title: cut short\nPlotname: Transient Analysis\n")
        with self.assertRaises(MeasureError):
            ramp.scan(kept, garbled, "garbled")


class StartTest(unittest.TestCase):
    def test_failed_operating_point(self):
        with self.assertRaisesRegex(DeckError, "operating point failed"):
            ramp.check_start("deck", "Warning: source stepping failed\nNote: Transient op started\n")
        ramp.check_start("deck", "Initial Transient Solution\nNo. of Data Rows : 10\n")


class SupplyTest(unittest.TestCase):
    def test_vdd_with_vddd_on(self):
        vdd, vddd, stop = ramp.supplies("vdd", "{vddd}", 1e-6)
        self.assertEqual(vddd, "pwl(0 0 1e-06 {vddd})")
        self.assertEqual(vdd, "pwl(0 0 4e-06 0 5e-06 3.45 8e-06 3.45 9e-06 0)")
        self.assertAlmostEqual(stop, 12e-6)

    def test_vdd_with_vddd_off(self):
        vdd, vddd, stop = ramp.supplies("vdd", "0", 100e-6)
        self.assertEqual(vddd, "0")
        self.assertEqual(vdd, "pwl(0 0 0.0001 3.45 0.000103 3.45 0.000203 0)")
        self.assertAlmostEqual(stop, 206e-6)

    def test_vddd_with_vdd_on(self):
        vdd, vddd, stop = ramp.supplies("vddd", "3.45", 1e-6)
        self.assertEqual(vdd, "pwl(0 0 1e-06 3.45)")
        self.assertEqual(vddd, "pwl(0 0 4e-06 0 5e-06 {vddd} 8e-06 {vddd} 9e-06 0)")
        self.assertAlmostEqual(stop, 12e-6)

    def test_every_supply_starts_from_zero(self):
        for _, ramped, other in ramp.SEQUENCES:
            for ramp_time, _, _, _ in ramp.RAMPS:
                for value in ramp.supplies(ramped, other, ramp_time)[:2]:
                    self.assertTrue(value == "0" or value.startswith("pwl(0 0 "), value)


class OverloadTest(unittest.TestCase):
    def test_half_peak(self):
        self.assertAlmostEqual(overload.half_peak(), 0.38730, places=4)
        self.assertAlmostEqual(overload.half_peak(-10.0), 0.12247, places=4)

    def test_states(self):
        words = list(range(100, 116))
        found = overload.states(words, 9)
        self.assertEqual([label for label, _, _ in found], ["trim8", "calibrated", "trim10", "low_gain", "trim0", "trim15"])
        self.assertEqual([(word, high) for _, word, high in found],
                         [(108, True), (109, True), (110, True), (109, False), (100, True), (115, True)])

    def test_states_at_the_ends_of_the_range(self):
        words = list(range(100, 116))
        found = overload.states(words, 15)
        self.assertEqual([label for label, _, _ in found], ["trim14", "calibrated", "low_gain", "trim0"])
        found = overload.states(words, 1)
        self.assertEqual([label for label, _, _ in found], ["trim0", "calibrated", "trim2", "low_gain", "trim15"])


RC_DECK = """rc low-pass, tau 1 us, driven at 1 MHz
V1 a 0 dc 0 sin(0 1 1e6)
R1 a b 1k
C1 b 0 1n
.option interp
.end
"""

OP_FAIL_DECK = """diode held to two Newton steps, whose operating point fails
V1 a 0 5
R1 a b 1
D1 b 0 dmod
.model dmod d is=1e-14
.option itl1=2 gminsteps=0 srcsteps=0 noopiter
.end
"""


class TransientTest(unittest.TestCase):
    """The staged transient against an RC low-pass of known steady-state response."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="staged")
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def plot(self, name):
        path = os.path.join(self.folder, name)
        return rawfile.select(rawfile.read(path), "tran", path)

    def test_resumed_run_carries_on(self):
        transient = overload.Transient(self.folder, "rc", RC_DECK, 10e-9, 9e-6)
        try:
            transient.run_to(2e-6, os.path.join(self.folder, "first.raw"))
            transient.run_to(8e-6, os.path.join(self.folder, "second.raw"))
        finally:
            transient.close()
        first, second = self.plot("first.raw"), self.plot("second.raw")
        self.assertAlmostEqual(first.scale[-1], 2e-6, delta=20e-9)
        self.assertAlmostEqual(second.scale[-1], 8e-6, delta=20e-9)
        # the second file holds the first stage unchanged
        count = len(first.scale)
        self.assertLess(abs(second.node("b")[:count] - first.node("b")).max(), 1e-9)
        # steady state: 1/sqrt(1 + (2 pi)^2) of the drive, lagging by 81 degrees
        last = second.scale >= 7e-6
        output = second.node("b")[last]
        self.assertAlmostEqual((output.max() - output.min()) / 2, 0.1572, delta=0.003)
        self.assertGreater(second.node("b")[int(np.argmin(abs(second.scale - 7.475e-6)))], 0.15)

    def test_failed_operating_point_is_refused(self):
        transient = overload.Transient(self.folder, "opfail", OP_FAIL_DECK, 1e-9, 20e-9)
        with self.assertRaisesRegex(DeckError, "operating point failed"):
            transient.run_to(10e-9, os.path.join(self.folder, "opfail.raw"))
        transient.close()
        self.assertFalse(os.path.exists(os.path.join(self.folder, "opfail.raw")))

    def test_run_past_its_end_fails(self):
        transient = overload.Transient(self.folder, "short", RC_DECK, 10e-9, 1e-6)
        with self.assertRaisesRegex(DeckError, "ended before its stop"):
            transient.run_to(2e-6, os.path.join(self.folder, "short.raw"))
        transient.close()

    def test_stop_outputs(self):
        paused = "399: condition met: stop  when time > 9.4e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
        mid_step = "399: condition met: stop  when time > 9.4e-08\ndoAnalyses: Too many iterations without convergence\n"
        self.assertEqual(overload.stop_kind(paused), "pause")
        self.assertEqual(overload.stop_kind(mid_step), "mid_step")
        self.assertIsNone(overload.stop_kind("doAnalyses: Too many iterations without convergence\n"))
        self.assertIsNone(overload.stop_kind("No. of Data Rows : 814\n"))
        self.assertIsNone(overload.stop_kind(""))

    def test_resume_refused_after_a_mid_step_stop(self):
        transient = overload.Transient(self.folder, "rc", RC_DECK, 10e-9, 9e-6)
        try:
            transient.run_to(2e-6, os.path.join(self.folder, "first.raw"))
            self.assertTrue(transient.resumable)
            transient.resumable = False
            with self.assertRaisesRegex(DeckError, "cannot be resumed"):
                transient.run_to(4e-6, os.path.join(self.folder, "second.raw"))
        finally:
            transient.close()

    def test_broken_deck_fails(self):
        transient = overload.Transient(self.folder, "broken", RC_DECK.replace("C1 b 0 1n", "X1 b 0 nosuchcell"),
                                       10e-9, 9e-6)
        with self.assertRaises(DeckError):
            transient.run_to(2e-6, os.path.join(self.folder, "broken.raw"))
        transient.close()


if __name__ == "__main__":
    unittest.main()
