import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail  # noqa: E402
import stability  # noqa: E402
from report import MeasureError, figure  # noqa: E402

# LOOPS OF THE CURRENT REFERENCE
# The CTAT loop (MC2 common source onto CD, MC3 follower back onto CG) opens at MC3's gate; the
# flipped-follower loop (MT3 onto XD, MX4 back onto X) opens at MX4's gate. Both are
# single-ended, so one probe each.
LOOPS = {
    "reference": ("bluvane_lnaref", {
        "ctat": (("XMC3", "CD"),),
        "follower": (("XMX4", "XD"),),
    }),
}
# The loops cross unity between about a megahertz and a few tens of megahertz.
SWEEP = "ac dec 20 1e3 1e10"


def main():
    try:
        name, value = stability.single_ended("reference", LOOPS, SWEEP)
        print("worst reference loop: %s, %.1f deg" % (name, value), file=sys.stderr)
        figure("pm_deg", value)
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
