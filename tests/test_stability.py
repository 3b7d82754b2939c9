import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "bench", "stability.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import stability  # noqa: E402
from test_phase_margin import two_pole  # noqa: E402

LOOPS = {"pair": ("pair", {"both": (("Rfbp", "gp"), ("XRFN", "gn"))})}
BENCH_TEXT = """XDUT outp outn 0 chip
.param f1=1e4 straight={(adm+acm)/2} cross={(acm-adm)/2}
"""


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ProbeInsertionTest(unittest.TestCase):
    def setUp(self):
        self.texts, self.probes = stability.probed(read("stability_cells.sp"), read("stability_top.sp"),
                                                   BENCH_TEXT, LOOPS, "chip")
        self.cells, self.top, self.bench = (stability.cards(text) for text in self.texts)

    def card(self, deck, start):
        found = [card for card in deck if card.lower().startswith(start.lower())]
        self.assertEqual(len(found), 1, start)
        return found[0].split()

    def test_feedback_ends_move_to_new_nodes(self):
        self.assertEqual(self.card(self.cells, "Rfbp"), ["Rfbp", "outp", "gp_FB", "1k"])
        self.assertEqual(self.card(self.cells, "XRFN"), ["XRFN", "outn", "gn_FB", "feedback", "r=1k"])
        self.assertEqual(self.card(self.cells, "Cgp")[1], "gp")

    def test_ports_reach_the_bench(self):
        self.assertEqual(self.card(self.cells, ".subckt pair"), [".subckt", "pair", "GN", "OUTP", "OUTN",
                                                                 "gp_FB", "gp", "gn_FB"])
        self.assertEqual(self.card(self.top, "Xcore"), ["Xcore", "gnet", "OUTP", "OUTN", "pair_gp_fb", "pair_gp",
                                                        "pair_gn_fb", "pair"])
        self.assertEqual(self.card(self.top, ".subckt chip"), [".subckt", "chip", "OUTP", "OUTN", "VSS",
                                                               "pair_gp_fb", "pair_gp", "pair_gn_fb", "gnet"])
        self.assertEqual(self.card(self.bench, "XDUT"), ["XDUT", "outp", "outn", "0", "pair_gp_fb", "pair_gp",
                                                         "pair_gn_fb", "pair_gn", "chip"])
        self.assertEqual(self.probes, {("pair", "both"): [("pair_gp_fb", "pair_gp"), ("pair_gn_fb", "pair_gn")]})

    def test_other_cards_are_kept(self):
        self.assertEqual(self.card(self.top, "Xspare"), ["Xspare", "OUTP", "VSS", "feedback", "r=1meg"])
        self.assertEqual(self.card(self.cells, ".subckt feedback"), [".subckt", "feedback", "a", "b", "r=1k"])

    def test_faults_are_refused(self):
        cells, top = read("stability_cells.sp"), read("stability_top.sp")
        def loops(first, second=("XRFN", "gn")):
            return {"pair": ("pair", {"both": (first, second)})}

        faults = {
            "0 elements named Rmissing": (loops(("Rmissing", "gp")), cells),
            "0 terminals on gn": (loops(("Rfbp", "gn")), cells),
            "2 terminals on outp": (loops(("Rfbp", "outp")), cells.replace("Rfbp outp gp", "Rfbp outp outp")),
            "0 definitions of pair": (LOOPS, cells.replace(".subckt pair", ".subckt pear")),
            "2 instances of pair": (LOOPS, cells + ".subckt twin a\nXcopy a b c pair\n.ends\n"),
            "already uses the node gp_FB": (LOOPS, cells.replace("Cgp gp 0", "Cgp gp_FB 0")),
            "already uses the net pair_gp": (LOOPS, cells + "Rclash pair_gp 0 1k\n"),
        }
        for message, (loops, netlist) in faults.items():
            with self.subTest(message):
                with self.assertRaisesRegex(stability.DeckError, message):
                    stability.probed(netlist, top, BENCH_TEXT, loops, "chip")


class KnownLoopTest(unittest.TestCase):
    """Two states of the pair in one ngspice run, each with one loop below unity."""

    def test_margins_by_state_and_mode(self):
        with tempfile.TemporaryDirectory(prefix="stability") as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* no models\n")
            texts, probes = stability.probed(read("stability_cells.sp"), read("stability_top.sp"),
                                             BENCH_TEXT, LOOPS, "chip")
            netlist = os.path.join(folder, "probed.spice")
            with open(netlist, "w") as handle:
                handle.write(texts[0] + texts[1])
            states = [("first", {"adm": "1000", "acm": "0.5", "f2": "7.07e6"}, ("pair",)),
                      ("second", {"adm": "0.5", "acm": "1000", "f2": "3.9e7"}, ("pair",))]
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header}
            with mock.patch.dict(os.environ, environment):
                margins = stability.simulate("known", netlist, texts[2], probes, states)
                self.assertEqual(os.environ["SIGNOFF_NETLIST"], header)

        self.assertEqual(len(margins), 4)
        expected = {("first", "dm"): two_pole(1000, 1e4, 7.07e6), ("second", "cm"): two_pole(1000, 1e4, 3.9e7)}
        for (label, excitation), (value, unity) in expected.items():
            measured, measured_unity = margins[(label, "pair", "both", excitation)]
            self.assertAlmostEqual(measured, value, delta=1.0)
            self.assertAlmostEqual(measured_unity / unity, 1.0, delta=0.02)
        self.assertEqual(margins[("first", "pair", "both", "cm")], (180.0, None))
        self.assertEqual(margins[("second", "pair", "both", "dm")], (180.0, None))

    def test_single_loop_with_own_sweep(self):
        # with straight = adm and cross = 0 the P side's loop stands alone, so one probe reads it
        loops = {"pair": ("pair", {"p": (("Rfbp", "gp"),)})}
        single = (("se", 1),)
        with tempfile.TemporaryDirectory(prefix="stability") as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* no models\n")
            texts, probes = stability.probed(read("stability_cells.sp"), read("stability_top.sp"),
                                             BENCH_TEXT, loops, "chip")
            netlist = os.path.join(folder, "probed.spice")
            with open(netlist, "w") as handle:
                handle.write(texts[0] + texts[1])
            states = [("only", {"adm": "1000", "acm": "1000", "f2": "7.07e6"}, ("pair",))]
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header}
            with mock.patch.dict(os.environ, environment):
                margins = stability.simulate("single", netlist, texts[2], probes, states,
                                             "ac dec 20 1e3 1e9", single)

        self.assertEqual(list(margins), [("only", "pair", "p", "se")])
        value, unity = margins[("only", "pair", "p", "se")]
        expected = two_pole(1000, 1e4, 7.07e6)
        self.assertAlmostEqual(value, expected[0], delta=1.0)
        self.assertAlmostEqual(unity / expected[1], 1.0, delta=0.02)

    def test_nodesets_from_operating_point(self):
        listing = ("outp = 1.6500000000e+00\n"
                   "m.xdut.xm1.msky130_fd_pr__nfet_01v8#body = 7.6e-12\n"
                   "\n"
                   "xdut.gp = -2.5000000000e-01\n")
        self.assertEqual(stability.nodesets(listing), [".nodeset v(outp)=1.65", ".nodeset v(xdut.gp)=-0.25"])

    def test_nodesets_refuse_garbled_or_empty_listings(self):
        for listing in ("outp = 1.65\nno value here\n", "outp = fast\n", "outp = nan\n", "", "m.x#body = 1\n"):
            with self.assertRaises(stability.DeckError, msg=repr(listing)):
                stability.nodesets(listing)

    def test_sweep_and_excitations_reach_the_deck(self):
        probes = {("pair", "p"): [("a", "b")]}
        lines, keys = stability.control(probes, [("only", {}, ("pair",))], "x.raw", "ac dec 5 1e3 1e6", (("se", 1),))
        self.assertEqual(keys, [("only", "pair", "p", "se", "voltage"), ("only", "pair", "p", "se", "current")])
        self.assertEqual(lines.count("ac dec 5 1e3 1e6"), 2)
        self.assertNotIn(stability.SWEEP, lines)

    def test_plot_count_must_match(self):
        probes = {("pair", "both"): [("a", "b"), ("c", "d")]}
        _, keys = stability.control(probes, [("only", {}, ("pair",))], "x.raw")
        self.assertEqual(len(keys), 4)
        with self.assertRaisesRegex(stability.DeckError, "3 plots, 4 expected"):
            stability.loop_margins([None] * 3, keys, probes)


class WorstTest(unittest.TestCase):
    def test_smallest_in_both_orders(self):
        self.assertEqual(stability.worst({"upper dm": 62.5, "lower cm": 48.0}), ("lower cm", 48.0))
        self.assertEqual(stability.worst({"lower cm": 48.0, "upper dm": 62.5}), ("lower cm", 48.0))

    def test_below_unity_and_negative(self):
        self.assertEqual(stability.worst({"cm": 180.0, "dm": -20.0}), ("dm", -20.0))

    def test_empty_or_not_finite_fails(self):
        for margins in ({}, {"dm": float("nan"), "cm": 70.0}, {"dm": float("inf")}):
            with self.assertRaises(stability.MeasureError):
                stability.worst(margins)


class CommandTest(unittest.TestCase):
    def bench(self, environment):
        clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        clean.update(environment)
        return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=clean, cwd=ROOT)

    def test_outside_signoff_fails(self):
        result = self.bench({})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not run by signoff", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory(prefix="stability") as folder:
            missing = os.path.join(folder, "absent.spice")
            result = self.bench({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": missing, "SIGNOFF_NETLIST": missing})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("error:", result.stderr)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
