import argparse
import os
import re
import sys

from report import MeasureError, run

CORNERS = ("tt", "slow_cold", "fast_hot")

# CONDITIONS
# column title, bench folder, log file and the figure whose block lines it reads
CONDITIONS = (
    ("1 us supply ramps", "ramp", "command.log", "stress_1us_v"),
    ("100 us supply ramps", "ramp", "command.log", "stress_100us_v"),
    ("0 dBm input", "overload", "command.log", "stress_v"),
    ("Calibration running", "cal", "post.log", "stress_v"),
)

LINE = re.compile(r"^(\S+) block (\S+): (\S+) \|(vgs|vds|vgd)\| ([0-9.]+) V (?:at \S+ s|at the operating point) in (.+)$")


class TableError(MeasureError):
    pass


def block_records(path, name):
    """Block to (value, device, pair) from the block lines of figure NAME in one log."""
    if not os.path.isfile(path):
        raise TableError("%s: no such log" % path)
    found = {}
    with open(path) as handle:
        for text in handle:
            text = text.rstrip("\n")
            if not text.startswith(name + " block "):
                continue
            match = LINE.match(text)
            if not match:
                raise TableError("%s: block line not understood: '%s'" % (path, text[:100]))
            block, device, pair, value = match.group(2), match.group(3), match.group(4), float(match.group(5))
            if block in found:
                raise TableError("%s: block %s is given twice for %s" % (path, block, name))
            found[block] = (value, device, pair)
    if not found:
        raise TableError("%s: no block line for %s" % (path, name))
    return found


def worst_over_corners(root, bench, log, name, corners=CORNERS):
    """Block to (value, device, pair, corner), the worst over the corners; on a tie the first corner stands."""
    worst = {}
    for corner in corners:
        for block, (value, device, pair) in block_records(os.path.join(root, bench, corner, log), name).items():
            if block not in worst or value > worst[block][0]:
                worst[block] = (value, device, pair, corner)
    return worst


def short(device, block):
    return device[len(block) + 1:] if device.startswith(block + ".") else device


def table(root, corners=CORNERS):
    columns = [(title, worst_over_corners(root, bench, log, name, corners)) for title, bench, log, name in CONDITIONS]
    blocks = sorted(set().union(*(set(found) for _, found in columns)))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block"]
    lines += ["     - %s" % title for title, _ in columns]
    for block in blocks:
        lines.append("   * - %s" % block.split(".", 1)[-1])
        for _, found in columns:
            if block in found:
                value, device, pair, corner = found[block]
                lines.append("     - %.3f V, %s \\|%s\\|, %s" % (value, short(device, block), pair, corner))
            else:
                lines.append("     - not scanned")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst device stress of each block from the logs of a signoff run.")
    parser.add_argument("spec", help="the spec folder of a signoff run (build/signoff/NAME/spec)")
    arguments = parser.parse_args(argv)
    sys.stdout.write(table(arguments.spec))


if __name__ == "__main__":
    run(main)
