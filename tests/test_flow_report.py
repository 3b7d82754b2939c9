import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
sys.path.insert(0, TOOLS)

import flow_report  # noqa: E402

TIMING = """[INFO RCX-0045] Extract 199 nets, 913 rsegs, 913 caps, 1041 ccs
Startpoint: mode_req (input port clocked by clk)
            17.5904   slack (MET)
worst slack max {setup}
worst slack min {hold}
max slew violation count {slew}
max cap violation count 0
max fanout violation count 0
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
Found {open} unannotated drivers.
{drivers}Found 0 partially unannotated drivers.
"""

DRC_MARKER = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
"""

LAYOUT_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>met1.1</name><description>met1.1 : min. m1 width : 0.14um</description></category>
 </categories>
 <cells><cell><name>bluvane_cal</name></cell></cells>
 <items>
{items} </items>
</report-database>
"""

LAYOUT_MARKER = """  <item><category>'met1.1'</category><cell>bluvane_cal</cell><values><value>edge-pair: (1,2;3,4)</value></values></item>
"""


def timing_log(setup="13.2459", hold="0.3736", slew=0, antenna=0, drivers=(" clkload0/X", " clkload1/Y")):
    listed = "".join(driver + "\n" for driver in drivers)
    return TIMING.format(setup=setup, hold=hold, slew=slew, antenna=antenna, open=len(drivers), drivers=listed)


def command(*arguments):
    return subprocess.run([sys.executable, os.path.join(TOOLS, "flow_report.py"), *arguments],
                          capture_output=True, text=True)


class FlowReportTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="flow_report")
        self.work = self.scratch.name
        self.write(os.path.join("logs", flow_report.DESIGN, "5_2_route.json"),
                   json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
        self.write(os.path.join("logs", flow_report.DESIGN, "6_report.json"), json.dumps({
            "finish__flow__errors__count": 0, "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
            "finish__timing__drv__max_fanout": 0, "finish__design__instance__count__stdcell": 266,
            "finish__design__instance__area__stdcell": 2046.96}))
        self.write(os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"), "")
        self.write(os.path.join("reports", flow_report.DESIGN, "6_drc.lyrdb"), LAYOUT_DRC.format(items=""))
        self.write(os.path.join("timing", "slow.log"), timing_log())
        self.write(os.path.join("timing", "fast.log"), timing_log(setup="14.2492", hold="0.1557"))

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        path = os.path.join(self.work, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)

    def test_known_slacks(self):
        result = flow_report.summary(self.work)
        self.assertEqual(result["violations"], 0)
        self.assertAlmostEqual(result["setup_slack_slow_ns"], 13.2459)
        self.assertAlmostEqual(result["hold_slack_slow_ns"], 0.3736)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 14.2492)
        self.assertAlmostEqual(result["hold_slack_fast_ns"], 0.1557)
        self.assertEqual(result["cells"], 266)

    def test_negative_slack_keeps_its_sign(self):
        self.write(os.path.join("timing", "fast.log"), timing_log(setup="2.5", hold="-0.0421"))
        result = flow_report.summary(self.work)
        self.assertAlmostEqual(result["hold_slack_fast_ns"], -0.0421)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 2.5)

    def test_setup_and_hold_lines_in_either_order(self):
        swapped = timing_log(setup="7.25", hold="0.125").replace("worst slack max 7.25\nworst slack min 0.125",
                                                                  "worst slack min 0.125\nworst slack max 7.25")
        self.write(os.path.join("timing", "slow.log"), swapped)
        result = flow_report.summary(self.work)
        self.assertAlmostEqual(result["setup_slack_slow_ns"], 7.25)
        self.assertAlmostEqual(result["hold_slack_slow_ns"], 0.125)

    def test_violations_add_up(self):
        self.write(os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"), DRC_MARKER * 2)
        self.write(os.path.join("reports", flow_report.DESIGN, "6_drc.lyrdb"), LAYOUT_DRC.format(items=LAYOUT_MARKER * 4))
        self.write(os.path.join("timing", "slow.log"), timing_log(slew=3, antenna=1))
        self.assertEqual(flow_report.summary(self.work)["violations"], 2 + 4 + 3 + 1 + 1)

    def test_route_drc_from_either_source(self):
        self.write(os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"), DRC_MARKER * 2)
        self.assertEqual(flow_report.summary(self.work)["violations"], 2)
        self.write(os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"), "")
        self.write(os.path.join("logs", flow_report.DESIGN, "5_2_route.json"),
                   json.dumps({"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 0}))
        self.assertEqual(flow_report.summary(self.work)["violations"], 2)

    def test_command_line(self):
        result = command("--work", self.work)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("hold_slack_fast_ns = 0.1557\n", result.stdout)
        self.assertIn("violations = 0\n", result.stdout)

    def assert_fails(self, text=None, name=os.path.join("timing", "fast.log")):
        if text is None:
            os.remove(os.path.join(self.work, name))
        else:
            self.write(name, text)
        with self.assertRaises((flow_report.FlowReportError, OSError)):
            flow_report.summary(self.work)
        result = command("--work", self.work)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_report_fails(self):
        self.assert_fails()

    def test_missing_drc_report_fails(self):
        self.assert_fails(name=os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"))

    def test_unconstrained_slack_fails(self):
        self.assert_fails(timing_log(hold="INF"))

    def test_garbled_slack_fails(self):
        self.assert_fails(timing_log().replace("worst slack max 13.2459", "worst slack max 13.2x"))

    def test_repeated_slack_fails(self):
        self.assert_fails(timing_log() + "worst slack max -1.0\n")

    def test_timing_error_fails(self):
        self.assert_fails("[ERROR STA-0141] read_spef failed\n" + timing_log())

    def test_unannotated_driver_fails(self):
        self.assert_fails(timing_log(drivers=(" clkload0/X", " place42/X")))

    def test_garbled_drc_report_fails(self):
        self.assert_fails("ERROR: unfinished\n", name=os.path.join("reports", flow_report.DESIGN, "5_route_drc.rpt"))

    def test_missing_layout_drc_fails(self):
        self.assert_fails(name=os.path.join("reports", flow_report.DESIGN, "6_drc.lyrdb"))

    def test_garbled_layout_drc_fails(self):
        name = os.path.join("reports", flow_report.DESIGN, "6_drc.lyrdb")
        text = LAYOUT_DRC.format(items="")
        self.assert_fails(text[:len(text) // 2], name=name)

    def test_layout_drc_without_rules_fails(self):
        name = os.path.join("reports", flow_report.DESIGN, "6_drc.lyrdb")
        text = LAYOUT_DRC.format(items="")
        start, end = text.index(" <categories>"), text.index(" <cells>")
        self.assert_fails(text[:start] + text[end:], name=name)

    def test_garbled_metrics_fail(self):
        self.assert_fails('{"finish__flow__errors__count": ', name=os.path.join("logs", flow_report.DESIGN, "6_report.json"))

    def test_missing_work_folder_fails(self):
        result = command("--work", os.path.join(self.work, "absent"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
