LNA2's DC coupling to the first stage
=====================================

LNA2 is DC-coupled to the first stage, and each of its inverters sets its bias through its
own feedback string. With LNA2 on longer channels than the first stage, a first-stage output
of 2.43 V gave an LNA2 output of 2.90 V at typical, and the lower half fell to 0.47 V, far
from the quarter points.

The first stage's outputs are self-biased inverters, whose DC output resistance is about
1/(gm_n + gm_p), some 60 ohm. The feedback string of LNA2 (1 to 3 kohm) cannot move them, so
LNA2 works open loop at DC and multiplies any difference between the two stages' trip points
by its open-loop gain of about 10.

Each LNA2 inverter is therefore a scaled copy of the first stage's inverter in the same half,
with the same lengths and width ratio, so that the trip points track over process, supply and
temperature. At typical, slow_cold and fast_hot the LNA2 outputs then sit within 90 mV of the
first stage's outputs (8-word AC bench at each corner, schematic). Any change to one stage's
ratio must be copied into the other.

The feedback networks are now AC-coupled at both ends so that their switch channels can sit on
the quarter points (see the note on LNA2's feedback switches). A 10 kohm resistor across each
inverter keeps its DC feedback, and the inverters are now 0.8 copies of the first stage's
rather than 0.65, for 2 dB more untrimmed gain. Both changes keep the copy rule above, so the
trip points still track.
