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

import rawfile  # noqa: E402
import spicerun  # noqa: E402
import stress  # noqa: E402


def command(tool, *arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, tool), *arguments], capture_output=True, text=True)


class KitDeviceTest(unittest.TestCase):
    """Kit transistors in two levels of subcircuits, with the gate PWL peak of xdut.xm3 across its gate and drain."""

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="stress")
        cls.folder = cls.scratch.name
        spicerun.run_deck(os.path.join(CASES, "stress_kit.sp"), cls.folder)
        cls.listing = os.path.join(cls.folder, "stress.list")
        cls.raw = os.path.join(cls.folder, "stress.raw")
        cls.partial = os.path.join(cls.folder, "partial.raw")
        cls.transistors = stress.read_listing(cls.listing)
        cls.plots = rawfile.read(cls.raw)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def test_listing(self):
        devices = sorted(transistor.device for transistor in self.transistors)
        self.assertEqual(devices, ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2", "xdut.xm3"])
        third = [transistor for transistor in self.transistors if transistor.device == "xdut.xm3"][0]
        self.assertEqual((third.drain, third.gate, third.source, third.bulk), ("0", "gate", "tail", "0"))

    def test_known_worst(self):
        record = stress.worst_in_plot(self.transistors, self.plots[0], "peak 2.0")
        self.assertEqual((record.device, record.pair), ("xdut.xm3", "vgd"))
        self.assertAlmostEqual(record.value, 2.0, delta=1e-3)
        self.assertAlmostEqual(record.time, 2e-9, delta=1e-12)

    def test_inverters_alone(self):
        inverters = [transistor for transistor in self.transistors if transistor.device != "xdut.xm3"]
        record = stress.worst_in_plot(inverters, self.plots[0], "inverters")
        self.assertTrue(record.device.startswith("xdut.x"))
        self.assertGreater(record.value, 1.79)
        self.assertLess(record.value, 1.9)

    def test_within_prefix(self):
        inverters = stress.within(self.transistors, ["xdut.x1", "xdut.x2"])
        self.assertEqual(sorted(item.device for item in inverters), ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"])
        record = stress.worst_in_plot(inverters, self.plots[0], "inverters")
        self.assertLess(record.value, 1.9)
        self.assertEqual(stress.within(self.transistors, ["xdut.xm3"])[0].device, "xdut.xm3")
        with self.assertRaisesRegex(stress.StressError, "no MOS device under xdut.x9"):
            stress.within(self.transistors, ["xdut.x1", "xdut.x9"])
        result = command("stress.py", "--listing", self.listing, "--raw", self.raw, "--within", "xdut.x1", "--name", "stress")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(float(result.stdout.split("=")[1]), 1.9)
        result = command("stress.py", "--listing", self.listing, "--raw", self.raw, "--within", "xdut.x9", "--name", "stress")
        self.assertNotEqual(result.returncode, 0)

    def test_worst_by_block(self):
        table = stress.worst_by_block(self.transistors, self.plots[0], "peak 2.0")
        self.assertEqual(sorted(table), ["xdut", "xdut.x1", "xdut.x2"])
        self.assertEqual((table["xdut"].device, table["xdut"].pair), ("xdut.xm3", "vgd"))
        self.assertAlmostEqual(table["xdut"].value, 2.0, delta=1e-3)
        self.assertAlmostEqual(table["xdut"].time, 2e-9, delta=1e-12)
        for block in ("xdut.x1", "xdut.x2"):
            self.assertTrue(table[block].device.startswith(block + "."))
            self.assertLess(table[block].value, 1.9)
        overall = stress.worst_in_plot(self.transistors, self.plots[0], "peak 2.0")
        self.assertEqual(max(record.value for record in table.values()), overall.value)

    def test_merge_blocks_both_orders(self):
        high = stress.worst_by_block(self.transistors, self.plots[0], "peak 2.0")
        low = stress.worst_by_block(self.transistors, self.plots[1], "peak 1.9")
        self.assertAlmostEqual(low["xdut"].value, 1.9, delta=1e-3)
        for tables in ([high, low], [low, high]):
            merged = stress.merge_blocks(tables)
            self.assertIs(merged["xdut"], high["xdut"])
        partial = {"xdut.x1": high["xdut.x1"]}
        self.assertEqual(sorted(stress.merge_blocks([partial, low])), ["xdut", "xdut.x1", "xdut.x2"])
        with self.assertRaises(stress.StressError):
            stress.merge_blocks([])

    def test_block_lines(self):
        result = command("stress.py", "--listing", self.listing, "--raw", self.raw, "--blocks",
                         "--name", "stress")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if " block " in line]
        self.assertEqual(len(lines), 3, result.stdout)
        self.assertTrue(lines[0].startswith("stress block xdut: xdut.xm3 |vgd| 2.00"), lines[0])

    def test_worst_of_both_orders(self):
        high = stress.worst_in_plot(self.transistors, self.plots[0], "peak 2.0")
        low = stress.worst_in_plot(self.transistors, self.plots[1], "peak 1.9")
        self.assertAlmostEqual(low.value, 1.9, delta=1e-3)
        self.assertIs(stress.worst_of([high, low]), high)
        self.assertIs(stress.worst_of([low, high]), high)
        twin = stress.Record(high.value, "other", "vgs", 0.0, "twin")
        self.assertIs(stress.worst_of([high, twin]), high)
        self.assertIs(stress.worst_of([twin, high]), twin)
        with self.assertRaisesRegex(stress.StressError, "no run"):
            stress.worst_of([])

    def test_missing_node_fails(self):
        with self.assertRaisesRegex(stress.StressError, r"node xdut\.mid of xdut\.x\d\.xm\d is not in plot"):
            stress.from_files(self.listing, [self.partial])
        result = command("stress.py", "--listing", self.listing, "--raw", self.raw, "--raw", self.partial, "--name", "stress")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("xdut.mid", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_command_line(self):
        result = command("stress.py", "--listing", self.listing, "--raw", self.raw, "--name", "stress_max")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
        self.assertEqual(len(figures), 1)
        self.assertEqual(figures[0][0], "stress_max")
        self.assertAlmostEqual(float(figures[0][1]), 2.0, delta=1e-3)
        self.assertIn("xdut.xm3 |vgd|", result.stdout)
        self.assertIn("plot 0", result.stdout)

    def test_missing_and_garbled(self):
        garbled = os.path.join(self.folder, "garbled.list")
        with open(garbled, "w") as handle:
            handle.write("Circuit: nothing listed here\nm1 d g s b\n")
        empty = os.path.join(self.folder, "empty.list")
        with open(empty, "w") as handle:
            handle.write("\t* no transistors\n\n     3 : v1 in 0 dc 1\n     4 : r1 in 0 1k\n")
        cases = ((os.path.join(self.folder, "absent.list"), self.raw, "no such listing"),
                 (garbled, self.raw, "not the output of 'listing e'"),
                 (empty, self.raw, "holds no MOS"),
                 (self.listing, os.path.join(self.folder, "absent.raw"), "no such raw file"))
        for listing, raw, message in cases:
            result = command("stress.py", "--listing", listing, "--raw", raw, "--name", "stress")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)
            self.assertNotIn(" = ", result.stdout)

    def test_envelope_peaks_where_the_worst_does(self):
        time, values = stress.envelope(self.transistors, self.plots[0], "peak 2.0")
        index = int(np.argmax(values))
        self.assertAlmostEqual(values[index], 2.0, delta=1e-3)
        self.assertAlmostEqual(time[index], 2e-9, delta=1e-12)
        record = stress.worst_in_plot(self.transistors, self.plots[1], "peak 1.9")
        self.assertAlmostEqual(stress.envelope(self.transistors, self.plots[1], "peak 1.9")[1].max(), record.value, places=9)
        with self.assertRaisesRegex(stress.StressError, "not in plot"):
            stress.envelope(self.transistors, rawfile.read(self.partial)[0], "partial")


    def test_block_envelopes(self):
        self.assertEqual(stress.block_of("xdut.xlna1.xm4"), "xdut.xlna1")
        self.assertEqual(stress.block_of("xdut.x1.xinv.xm1"), "xdut.x1")
        self.assertEqual(stress.block_of("xdut.xm3"), "xdut")
        time, blocks = stress.block_envelopes(self.transistors, self.plots[0], "peak 2.0")
        self.assertEqual(sorted(blocks), ["xdut", "xdut.x1", "xdut.x2"])
        # the pulled gate belongs to xdut's own device; the inverters stay near their 1.8 V rail
        self.assertAlmostEqual(blocks["xdut"].max(), 2.0, delta=1e-3)
        self.assertAlmostEqual(time[int(np.argmax(blocks["xdut"]))], 2e-9, delta=1e-12)
        for name in ("xdut.x1", "xdut.x2"):
            self.assertGreater(blocks[name].max(), 1.79)
            self.assertLess(blocks[name].max(), 1.9)
        whole = stress.envelope(self.transistors, self.plots[0], "peak 2.0")[1]
        self.assertTrue(np.array_equal(np.maximum.reduce(list(blocks.values())), whole))
        with self.assertRaisesRegex(stress.StressError, "not in plot"):
            stress.block_envelopes(self.transistors, rawfile.read(self.partial)[0], "partial")
        with self.assertRaisesRegex(stress.StressError, "no transistor"):
            stress.block_envelopes([], self.plots[0], "empty")


class PeriodPeakTest(unittest.TestCase):
    """A 1 V sine on a ramp from 0.5 V, period 1 ns: the peaks rise by the ramp's growth each period."""

    def wave(self, periods=6, growth=0.01):
        time = np.linspace(0, periods * 1e-9, periods * 200 + 1)
        return time, 0.5 + growth * time / 1e-9 + np.sin(2 * np.pi * time / 1e-9)

    def test_known_peaks(self):
        time, values = self.wave()
        peaks = stress.period_peaks(time, values, 1e-9)
        self.assertEqual(len(peaks), 6)
        for index, peak in enumerate(peaks):
            self.assertAlmostEqual(peak, 1.5 + 0.01 * (index + 0.25), delta=2e-4)
        self.assertEqual(len(stress.period_peaks(time, values, 2e-9)), 3)

    def test_settling(self):
        time, values = self.wave(growth=0.01)
        self.assertFalse(stress.settled(stress.period_peaks(time, values, 1e-9), 1e-3))
        time, values = self.wave(growth=0.0005)
        self.assertTrue(stress.settled(stress.period_peaks(time, values, 1e-9), 1e-3))
        # a falling peak counts as change as well as a rising one
        time, values = self.wave(growth=-0.01)
        self.assertFalse(stress.settled(stress.period_peaks(time, values, 1e-9), 1e-3))

    def test_growth(self):
        # only a rise of the tolerance or more counts; a fall, however large, does not
        time, values = self.wave(growth=0.01)
        self.assertTrue(stress.growing(stress.period_peaks(time, values, 1e-9), 1e-3))
        time, values = self.wave(growth=-0.01)
        self.assertFalse(stress.growing(stress.period_peaks(time, values, 1e-9), 1e-3))
        time, values = self.wave(growth=0.0005)
        self.assertFalse(stress.growing(stress.period_peaks(time, values, 1e-9), 1e-3))
        self.assertTrue(stress.growing([1.0, 1.002], 1e-3))
        self.assertFalse(stress.growing([1.002, 1.0], 1e-3))
        with self.assertRaisesRegex(stress.StressError, "two or more"):
            stress.growing([1.0], 1e-3)

    def test_overtaking(self):
        # near the worst and rising, far under it and rising, falling, flat
        blocks = {"near": [1.795, 1.800], "far": [1.400, 1.402], "falling": [1.86, 1.84], "flat": [1.70, 1.7002]}
        self.assertEqual(stress.overtaking(blocks, 1.85, 1e-3, 128), ["near"])
        # 2 mV a period from 1.402 V reaches 1.658 V in 128 periods, so a lower worst catches it
        self.assertEqual(stress.overtaking(blocks, 1.60, 1e-3, 128), ["far", "near"])
        self.assertEqual(stress.overtaking(dict(reversed(list(blocks.items()))), 1.60, 1e-3, 128), ["far", "near"])
        self.assertEqual(stress.overtaking(blocks, 1.85, 1e-3, 1), [])
        with self.assertRaisesRegex(stress.StressError, "not positive"):
            stress.overtaking(blocks, 1.85, 1e-3, 0)
        with self.assertRaisesRegex(stress.StressError, "two or more"):
            stress.overtaking({"short": [1.8]}, 1.85, 1e-3, 128)

    def test_bad_input_fails(self):
        time, values = self.wave()
        with self.assertRaisesRegex(stress.StressError, "two or more"):
            stress.period_peaks(time, values, 4e-9)
        with self.assertRaisesRegex(stress.StressError, "not positive"):
            stress.period_peaks(time, values, 0.0)
        with self.assertRaisesRegex(stress.StressError, "values against"):
            stress.period_peaks(time, values[:-1], 1e-9)
        with self.assertRaisesRegex(stress.StressError, "two or more"):
            stress.settled([1.0], 1e-3)


if __name__ == "__main__":
    unittest.main()
