import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
sys.path.insert(0, TOOLS)

import stress_table  # noqa: E402

# block lines as tools/stress.py writes them, at three corners with the worst in the middle one
RAMP = {
    "tt": ["stress_1us_v block xdut.xlna2: xdut.xlna2.xflp.xs5.xm |vgs| 1.8100 V at 4e-06 s in a",
           "stress_1us_v block xdut.xlna1: xdut.xlna1.xmn4n |vds| 1.7000 V at 4e-06 s in a",
           "stress_100us_v block xdut.xlna2: xdut.xlna2.xm1 |vgd| 1.6000 V at 1e-04 s in b",
           "stress_1us_v worst: xdut.xlna2.xflp.xs5.xm |vgs| 1.8100 V at 4e-06 s in a"],
    "slow_cold": ["stress_1us_v block xdut.xlna2: xdut.xlna2.xfln.xs5.xm |vgs| 1.8600 V at 4e-06 s in c",
                  "stress_1us_v block xdut.xlna1: xdut.xlna1.xmp1p |vgs| 1.6500 V at 4e-06 s in c",
                  "stress_100us_v block xdut.xlna2: xdut.xlna2.xm1 |vgd| 1.5000 V at 1e-04 s in d"],
    "fast_hot": ["stress_1us_v block xdut.xlna2: xdut.xlna2.xflp.xs5.xm |vgs| 1.8400 V at 4e-06 s in e",
                 "stress_1us_v block xdut.xlna1: xdut.xlna1.xmn4n |vds| 1.7500 V at 4e-06 s in e",
                 "stress_100us_v block xdut.xlna2: xdut.xlna2.xm2 |vgs| 1.7000 V at 1e-04 s in f"],
}


class StressTableTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="table")
        self.root = self.scratch.name
        for corner, lines in RAMP.items():
            self.write("ramp", corner, "command.log", lines)

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, bench, corner, log, lines):
        folder = os.path.join(self.root, bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, log), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_worst_corner_per_block(self):
        found = stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_1us_v")
        self.assertEqual(found["xdut.xlna2"], (1.86, "xdut.xlna2.xfln.xs5.xm", "vgs", "slow_cold"))
        self.assertEqual(found["xdut.xlna1"], (1.75, "xdut.xlna1.xmn4n", "vds", "fast_hot"))
        slow = stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_100us_v")
        self.assertEqual(slow["xdut.xlna2"][3], "fast_hot")

    def test_corner_order_does_not_matter(self):
        forward = stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_1us_v")
        backward = stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_1us_v",
                                                   corners=("fast_hot", "slow_cold", "tt"))
        self.assertEqual(forward, backward)

    def test_table_cells(self):
        for corner in RAMP:
            self.write("overload", corner, "command.log", ["stress_v block xdut.xlna1: xdut.xlna1.xm1 |vgs| 1.7 V at 1e-09 s in g"])
            self.write("cal", corner, "post.log", ["stress_v block xdut.xcomp: xdut.xcomp.xmon |vgs| 1.81 V at 6e-07 s in h"])
        text = stress_table.table(self.root)
        self.assertIn("     - 1.860 V, xfln.xs5.xm \\|vgs\\|, slow_cold", text)
        self.assertIn("   * - xcomp", text)
        self.assertIn("not scanned", text)

    def test_missing_and_garbled_logs_fail(self):
        with self.assertRaisesRegex(stress_table.TableError, "no such log"):
            stress_table.worst_over_corners(self.root, "overload", "command.log", "stress_v")
        self.write("ramp", "tt", "command.log", ["stress_1us_v block xdut.xlna2: 1.81 V"])
        with self.assertRaisesRegex(stress_table.TableError, "not understood"):
            stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_1us_v")
        self.write("ramp", "tt", "command.log", ["stress_1us_v worst: nothing by block"])
        with self.assertRaisesRegex(stress_table.TableError, "no block line"):
            stress_table.worst_over_corners(self.root, "ramp", "command.log", "stress_1us_v")
        result = subprocess.run([sys.executable, os.path.join(TOOLS, "stress_table.py"), os.path.join(self.root, "none")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
