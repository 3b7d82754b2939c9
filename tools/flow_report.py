import argparse
import json
import os
import re
import xml.etree.ElementTree as ElementTree

from report import MeasureError, figure, run

DESIGN = os.path.join("sky130hd", "bluvane_cal", "base")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# Clock tree dummy loads leave their outputs open, so they have no net to annotate
OPEN_OUTPUT = re.compile(r"clkload\d+/[A-Z]+$")


class FlowReportError(MeasureError):
    pass


def read(path):
    with open(path) as handle:
        return handle.read()


def one(text, pattern, what, source):
    """The single number that PATTERN captures in TEXT."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError("%s: %s found %d times" % (source, what, len(found)))
    return float(found[0])


def count(value, what, source):
    if value != int(value) or value < 0:
        raise FlowReportError("%s: %s is %g, not a count" % (source, what, value))
    return int(value)


def route_drc(path):
    """Markers in the detailed router's DRC report; the router leaves the file empty when clean."""
    text = read(path)
    markers = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if text.strip() and not markers:
        raise FlowReportError("%s: no violation entries in a non-empty report" % path)
    return markers


def layout_drc(path):
    """Markers in KLayout's DRC database of the final GDS."""
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError("%s: %s" % (path, error)) from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowReportError("%s: not a KLayout report database" % path)
    # A deck that ran checks no rule leaves no categories, and that is no clean result
    if not database.findall("categories/category"):
        raise FlowReportError("%s: no rule categories" % path)
    return len(items.findall("item"))


def metrics(path, keys):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError("%s: %s" % (path, error)) from None
    values = []
    for key in keys:
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowReportError("%s: no number for %s" % (path, key))
        values.append(count(value, key, path))
    return values


def unannotated(text, source):
    """Drivers without parasitics, other than open dummy loads."""
    listed = re.search(r"^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text, flags=re.MULTILINE)
    if not listed:
        raise FlowReportError("%s: no parasitic annotation report" % source)
    drivers = listed.group(2).split()
    if len(drivers) != int(listed.group(1)):
        raise FlowReportError("%s: %s unannotated drivers but %d listed" % (source, listed.group(1), len(drivers)))
    partial = count(one(text, r"^Found (\d+) partially unannotated drivers\.", "partial annotation count", source),
                    "partially unannotated drivers", source)
    return [driver for driver in drivers if not OPEN_OUTPUT.match(driver)] + ["partial"] * partial


def corner_timing(path):
    """Setup and hold slack and the electrical and antenna violations of one corner's timing log."""
    text = read(path)
    if re.search(r"^\[ERROR", text, flags=re.MULTILINE):
        raise FlowReportError("%s: the timing run reports an error" % path)
    setup = one(text, r"^worst slack max %s$" % NUMBER, "setup slack", path)
    hold = one(text, r"^worst slack min %s$" % NUMBER, "hold slack", path)
    violations = 0
    for what in ("slew", "cap", "fanout"):
        value = one(text, r"^max %s violation count (\d+)$" % what, "max %s count" % what, path)
        violations += count(value, "max %s count" % what, path)
    for what in ("net", "pin"):
        value = one(text, r"^\[INFO ANT-\d+\] Found (\d+) %s violations\.$" % what, "antenna %s count" % what, path)
        violations += count(value, "antenna %s count" % what, path)
    missing = unannotated(text, path)
    if missing:
        raise FlowReportError("%s: drivers without parasitics: %s" % (path, " ".join(missing)))
    return setup, hold, violations


def summary(work):
    logs = os.path.join(work, "logs", DESIGN)
    route = os.path.join(logs, "5_2_route.json")
    final = os.path.join(logs, "6_report.json")
    drc_errors, antenna_nets = metrics(route, ["detailedroute__route__drc_errors",
                                               "detailedroute__antenna__violating__nets"])
    final_counts = metrics(final, ["finish__flow__errors__count", "finish__timing__drv__max_slew",
                                   "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"])
    cells = metrics(final, ["finish__design__instance__count__stdcell"])[0]
    area = json.loads(read(final)).get("finish__design__instance__area__stdcell")
    if not isinstance(area, (int, float)) or area <= 0:
        raise FlowReportError("%s: no cell area" % final)

    violations = max(route_drc(os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")), drc_errors)
    violations += layout_drc(os.path.join(work, "reports", DESIGN, "6_drc.lyrdb"))
    violations += antenna_nets + sum(final_counts)
    figures = {}
    for corner in ("slow", "fast"):
        setup, hold, corner_violations = corner_timing(os.path.join(work, "timing", corner + ".log"))
        violations += corner_violations
        figures["setup_slack_%s_ns" % corner] = setup
        figures["hold_slack_%s_ns" % corner] = hold
    return dict(violations=violations, **figures, cells=cells, area_um2=area)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and corner slacks of the routed bluvane_cal.")
    parser.add_argument("--work", required=True, help="the flow's work folder, as given to flow/run.sh")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.work):
        raise FlowReportError("%s is no folder" % args.work)
    for name, value in summary(args.work).items():
        figure(name, value)


if __name__ == "__main__":
    run(main)
