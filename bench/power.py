import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail, run, values  # noqa: E402
from top import circuit  # noqa: E402
from ramp import check_start  # noqa: E402

# 600 MHz pilot, 20 mV peak at the pins, trim at its reset code
BODY = """.include bench/common/untrimmed.sp
VGP GP SC dc 0 sin(0 20m 600e6)
VGN SC GN dc 0 sin(0 20m 600e6)
.control
tran 20p 60n 0 20p
let supply = -(v(vdd)*i(VDD) + v(vddd)*i(VDDD))
meas tran average avg supply from=20n to=60n
let total = 1e3*average
echo "total_mw = $&total"
.endc
"""


def main():
    try:
        log = run("power", circuit(vddd="{vddd}") + BODY)
        # A failed operating point leaves the transient to start from a guess, with latches anywhere
        check_start("power", log)
        total = values(log, "total_mw")[-1]
    except DeckError as error:
        fail(str(error))
    print("total_mw = %.3f" % total)


if __name__ == "__main__":
    main()
