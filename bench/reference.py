import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import stability  # noqa: E402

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


if __name__ == "__main__":
    stability.single_ended_bench("reference", LOOPS, SWEEP, "reference loop")
