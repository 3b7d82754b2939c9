import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import fourier  # noqa: E402
import rawfile  # noqa: E402
from report import MeasureError  # noqa: E402

PILOT_HZ = 600e6
# 30 periods of the pilot
WINDOW = 50e-9

# The last decision sets the final trim at done, and a trim change lifts the gain for about
# 150 ns while LNA2's coupled feedback nodes recover from the switch charge, so the calibrated
# gain is read after that.
SETTLE_AFTER_DONE = 150e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        log = open(os.path.join(folder, "run.log")).read()
        done = re.findall(r"^done_ns = (\S+)", log, re.M)
        if not done:
            raise ValueError("the run printed no done time: calibration did not finish")
        done_time = float(done[-1]) * 1e-9
        decision = re.findall(r"^first_decision_ns = (\S+)", log, re.M)
        if not decision:
            raise ValueError("the run printed no time of the first comparator clock")
        decision_time = float(decision[-1]) * 1e-9
        plot = rawfile.load(os.path.join(folder, "cal.raw"))
        time = plot.vector("time").real
        out = plot.voltage("outp,outn").real
        pins = plot.voltage("inp,inn").real
        reference = plot.voltage("refp,refn").real
        end = time[-1]
        settled = done_time + SETTLE_AFTER_DONE
        if settled + WINDOW > end * (1 + 1e-9):
            raise ValueError("done at %.1f ns leaves no settled window before the end at %.1f ns" % (done_time * 1e9, end * 1e9))
        if not time[0] + WINDOW < decision_time < done_time:
            raise ValueError("first comparator clock at %.1f ns lies outside the search" % (decision_time * 1e9))

        # Trim 8 is untouched until the first comparator clock, so the window just before it is
        # both the most settled one at the reset code and the gain that the first decision sees.
        before = fourier.gain_db(time, out, pins, PILOT_HZ, decision_time - WINDOW - 1e-9, decision_time - 1e-9)[0]
        after = fourier.gain_db(time, out, pins, PILOT_HZ, settled, settled + WINDOW)[0]
        out_to_reference = fourier.gain_db(time, out, reference, PILOT_HZ, settled, settled + WINDOW)[0]
        earlier = fourier.gain_db(time, out, pins, PILOT_HZ, settled - WINDOW / 2, settled)[0]
    except (OSError, ValueError, MeasureError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("untrimmed_gain_db = %.3f" % before)
    print("gain_db = %.3f" % after)
    print("out_to_reference_db = %.3f" % out_to_reference)
    print("gain_drift_db = %.3f" % (after - earlier))
    return 0


if __name__ == "__main__":
    sys.exit(main())
