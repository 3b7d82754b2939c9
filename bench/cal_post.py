import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import fourier  # noqa: E402
import rawfile  # noqa: E402
from report import MeasureError  # noqa: E402

PILOT_HZ = 600e6
# before the search: trim 8, settled, up to the start edge at 300 ns
BEFORE = (180e-9, 295e-9)
# after done: from 50 ns after done to the end of the run
SETTLE_AFTER_DONE = 50e-9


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
        plot = rawfile.load(os.path.join(folder, "cal.raw"))
        time = plot.vector("time").real
        out = plot.voltage("outp,outn").real
        pins = plot.voltage("inp,inn").real
        reference = plot.voltage("refp,refn").real
        end = time[-1]
        if done_time + SETTLE_AFTER_DONE + 20e-9 > end:
            raise ValueError("done at %.1f ns leaves no window before the end at %.1f ns" % (done_time * 1e9, end * 1e9))
        before = fourier.gain_db(time, out, pins, PILOT_HZ, *BEFORE)[0]
        after = fourier.gain_db(time, out, pins, PILOT_HZ, done_time + SETTLE_AFTER_DONE, end)[0]
        out_to_reference = fourier.gain_db(time, out, reference, PILOT_HZ, done_time + SETTLE_AFTER_DONE, end)[0]
    except (OSError, ValueError, MeasureError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("untrimmed_gain_db = %.3f" % before)
    print("gain_db = %.3f" % after)
    print("out_to_reference_db = %.3f" % out_to_reference)
    return 0


if __name__ == "__main__":
    sys.exit(main())
