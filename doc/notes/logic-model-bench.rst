Calibration logic around the model
==================================

The logic bench (tb/bluvane_cal_model_tb.sv, run by bench/logic.sh as the ``logic`` bench)
closes the calibration loop in Icarus. bluvane_cal drives the real-number model with its seg,
segl, mode and att outputs, and the bench stands in for the two detectors and the comparator.
At each rising edge of cmp_clk it reads the model's gain at 600 MHz, adds the bench's shift and
reports 'larger' 6 ns later when

    gain + shift > 20 dB + chain offset

The reference detector sees ten times the pilot's matched pin amplitude, so the comparator turns
where the gain from the pins to the load is 20 dB plus whatever the detector chain adds. The
shift moves the untrimmed gain as a corner or a sample would. A second copy of the model, driven
by the bench alone, gives the expected gain of any state, and the bench reads the gain of every
trim code at high gain and code 0 from it before the first case.

The chain offset is 0.25 dB, half of the specification's 0.5 dB trim step. That is where the
output detector's skew puts the search's last step. The input match and the chain's own balance
move it at each corner (see the calibration reference note), which the cal bench covers on
transistors. Here the offset is also run at 0.25 dB plus and minus 0.322 dB, the chain's 3 sigma
from the offset bench at tt.

Checks
------

Every search is checked for its answer and for each of its four comparator clocks against a
reference search on the probe's gain table (MSB first from trim 8, a 'larger' answer clears the
trial bit). The bench counts every check and prints ``failures`` and ``max_cycles``, the longest
search from the first rising clock edge that sees start high to the edge that raises done.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - Untrimmed gain sweep
     - Gain at trim 8 stepped by 0.05 dB from 0.5 dB below the trim range to 0.5 dB above it.
       Inside the range the calibrated gain lies within half the step that brackets 20 dB plus
       0.05 dB; outside it the search ends at trim 15 or trim 0.
   * - Chain offset at 3 sigma
     - The sweep inside the range in 0.2 dB steps, with the offset at -0.072 and 0.572 dB. The
       calibrated gain lies within 20 +- 1 dB.
   * - Back-to-back starts
     - Ten searches, each started the cycle after the last one's done, with answers 5, 10, 2, 15,
       0, 8, 7, 12, 12 and 3. Each starts from trim 8.
   * - Start while busy
     - A one-cycle start pulse on each cycle from 2 to 45 of a search, and start held high for 60
       cycles.
   * - Low-gain mode and code 3
     - Four searches with mode_req low and att_req on code 3. While busy the logic must present
       high gain and code 0; after done both requests are back and the model's gain is that of the
       low-gain state at the new trim.
   * - Reset during a search
     - Reset asserted between clock edges at ten points from cycle 1 to 45, one of them while
       cmp_clk is high. Every output is at its reset value 0.5 ns later and none is unknown; no
       search starts on release, and the next search is whole.
   * - Low-gain table
     - The search brought to each of the 16 codes, then mode_req taken low. segl carries that
       code's low-gain word from bluvane_trim_pkg and the model's gain follows; back in high gain,
       segl holds its fixed word.

A monitor runs every cycle of every case. It fails an unknown output, a seg or segl word other
than the table's for the present trim, cmp_clk high while idle, busy and done together, mode or
att off their requests while idle or off high gain and code 0 while busy, done dropping without
a new search, and trim moving while idle. At each comparator clock the gain state must have held
for 225 ns, the detectors' settling limit, and every cmp_clk pulse must last one clock period.

Results
-------

``signoff sim signoff/bluvane.toml logic --corner tt``, with the model and its committed
parameters at tt, gave ``failures = 0`` and ``max_cycles = 46`` over 318 searches and 136636
checks, in 12 to 21 s depending on the machine's load. The model's gain at trim 8 is 20.98 dB
there, and the trim range runs from 17.23 dB (trim 0) to 24.37 dB (trim 15). Nearly all of the
time is the model, which takes about 11 ms an evaluation in Icarus and is evaluated about five
times a search. For that reason the 3 sigma sweeps step by 0.2 dB.

The planted fault (the search step that clears the next lower bit) gave ``failures = 1226`` in
the same bench on a patched copy. Ten other changes to copies of the RTL were each caught, most
of them by several cases: the comparator's polarity, start taken while busy, mode or att not
forced while busy, a start that keeps the old trim, a 7-cycle wait, segl held on busy rather
than on mode, done left high at a start, a search that stops one decision early, and a
synchronous reset.

With a fixed offset h the search's answer can miss the window by a little wherever a trim step s
lies outside 2h +- 0.1 dB. Below 0.4 dB the upper code is kept while it lies between s/2 + 0.05
and h above 20 dB; above 0.6 dB the lower code is kept while it lies between s/2 + 0.05 and s - h
below. The model's steps at tt run from 0.392 dB (trims 3 to 4) to 0.587 dB (trims 13 to 14),
which leaves one such interval, 0.004 dB wide, and the 0.05 dB sweep does not land in it. An
earlier parameter set of the model had a 0.633 dB step between trims 13 and 14, and the sweep
then failed once (untrimmed 17.15 dB, calibrated 19.632 dB at trim 13). This is the trim step
error of the circuit, not the logic.

Start while busy
----------------

start is synchronised in two flip-flops and taken on its rising edge when the logic is idle.
A rising edge that reaches the synchroniser's output while busy is dropped, and is not taken
later even when start is still high after done. A pulse on cycle 44 or 45 reaches the
synchroniser's output after busy has fallen at cycle 46, so it starts a second, whole search from
trim 8. The bench expects exactly this and checks the second search like any other.

Bench failures met
------------------

* The first search runner ended a search at its first cycle when the done of the previous search
  was still high, before the new search had raised busy. The runner now waits for busy before it
  looks for done.
* The shift that should end a search at trim 15 put trim 15 above the threshold, so the search
  ended at 14. Its sign was wrong.
* Start pulses on cycles 46 and 47 came after done and were not starts while busy. The case now
  runs from cycle 2 to 45 and checks that busy is high when each pulse rises.
