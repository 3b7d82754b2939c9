import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail  # noqa: E402
from top import trim_table  # noqa: E402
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
SINGLE = (("se", 1),)
# The regulators cross unity around a megahertz, far below the LNA loops, so the sweep starts at 1 kHz.
SWEEP = "ac dec 20 1e3 1e9"


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        cells, top, bench = stability.netlists()
        words = trim_table()
        texts, probes = stability.probed(cells, top, bench, LOOPS)
        copy = os.path.join(folder, "rails_netlist.spice")
        with open(copy, "w") as handle:
            handle.write(texts[0] + texts[1])
        # the loops do not see the trim, so the reset code stands for every state
        states = [("high_8", stability.parameters(words[8], True), ("rails",))]
        margins = stability.simulate("rails", copy, texts[2], probes, states, SWEEP, SINGLE)
        with open(os.path.join(folder, "margins.txt"), "w") as handle:
            for key in sorted(margins):
                value, unity = margins[key]
                handle.write("%s %.2f %.3f\n" % (" ".join(key), value, (unity or 0.0) / 1e6))
        name, value = stability.worst({" ".join(key): value for key, (value, _) in margins.items()})
        print("worst rail loop: %s, %.1f deg" % (name, value), file=sys.stderr)
        figure("pm_deg", value)
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
