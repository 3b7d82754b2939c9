import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail  # noqa: E402
import stability  # noqa: E402
from report import MeasureError, figure  # noqa: E402

# REGULATOR LOOPS
# Each loop opens at its pass device's gate. The loops are single-ended, so one probe each.
LOOPS = {
    "rails": ("bluvane_lnareg", {
        "upper": (("XMPASSU", "GTOP"),),
        "lower": (("XMPASSL", "GBOT"),),
    }),
}
# The regulators cross unity around a megahertz, far below the LNA loops, so the sweep starts at 1 kHz.
SWEEP = "ac dec 20 1e3 1e9"


def main():
    try:
        name, value = stability.single_ended("rails", LOOPS, SWEEP)
        print("worst rail loop: %s, %.1f deg" % (name, value), file=sys.stderr)
        figure("pm_deg", value)
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
