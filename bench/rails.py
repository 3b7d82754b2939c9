import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import stability  # noqa: E402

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


if __name__ == "__main__":
    stability.single_ended_bench("rails", LOOPS, SWEEP, "rail loop")
