Calibration timing and what the search sees
===========================================

bluvane_cal loads trim 8 on start and tests one bit every 11 cycles of 40 MHz. The trial code is
applied on a clock edge, the comparator is clocked 10 cycles (250 ns) later, and the code for the
next bit is applied 25 ns after that. The last decision sets the final code on the same edge as
DONE. LNA2's feedback networks are AC-coupled through 5 pF and held on their quarter points
through 20 kohm (about 100 ns), and each switch gate is bootstrapped with about 30 ns.

We measured what the search sees in the cal bench by reading the 600 MHz amplitudes of the pins,
the output and the reference over 25 ns windows through the whole run, and the detector
difference (DETOUT less DETREF) 0.5 ns before each comparator clock (cal bench, schematic with
the attenuator extracted, skew 0.34 dB, the tree before this note's fixes).

.. list-table:: Decisions with the 0.34 dB skew
   :header-rows: 1

   * - Corner
     - Code tested
     - Gain (50 ns before the clock)
     - Output over reference
     - Detector difference
     - Comparator
   * - tt
     - 8 / 12 / 10 / 9
     - 20.86 / 22.57 / 21.71 / 21.29 dB
     - 0.34 / 2.21 / 1.29 / 0.83 dB
     - -0.7 / 31.1 / 16.3 / 8.0 mV
     - low / high / high / high
   * - slow_cold
     - 8 / 4 / 6 / 7
     - 20.40 / 18.56 / 19.55 / 20.01 dB
     - 0.97 / -0.97 / 0.07 / 0.55 dB
     - 8.7 / -18.0 / -4.5 / 4.5 mV
     - high / low / low / high
   * - fast_hot
     - 8 / 12 / 14 / 15
     - 18.26 / 19.72 / 20.55 / 20.93 dB
     - -2.14 / -0.52 / 0.42 / 0.87 dB
     - -32.7 / -13.7 / -0.3 / 6.9 mV
     - low / low / low / high

Settling after a trim change
----------------------------

Every trim change, up or down, lifts the gain for about 150 ns, by up to 1.6 dB at slow_cold
(7 to 6), while the coupled nodes recover from the switches' gate charge. At slow_cold the gain
after 6 to 7 read 20.32, 20.16, 20.08, 20.04, 20.02, 20.01 and 20.00 dB in successive 25 ns
windows from about 90 ns after the change, so at the decision, 250 ns after the change, it lies within
0.01 dB of its settled value. At tt the windows before the last three decisions moved by under
0.02 dB over the last 100 ns. The nine-cycle wait is therefore not what moves the result, and
it stays as it is (46.5 cycles).

Trim 8 before the first decision
--------------------------------

From the start of the run the gain at trim 8 creeps up with a tail of about 200 ns: at tt it
read 20.60 dB at 200 ns, 20.76 dB at 300 ns, 20.86 dB at the first decision (613 ns) and about
20.89 dB a microsecond later. The old window for the gain before trim (180 to 295 ns) read
20.64 dB at tt, 0.34 dB under the AC gain at trim 8, and more than the 0.2 dB that the
gain_before_trim check allows. That window is replaced by the 30 periods just before the first
comparator clock, which is both the most settled window at trim 8 and the gain that the first
decision sees (20.855 dB at tt, 20.404 dB at slow_cold and 18.258 dB at fast_hot). The first
decision still sees about 0.04 dB less than the settled trim 8 at tt and slow_cold, so the start
stays at 300 ns.

Against the AC gain at trim 8 (20.98, 20.66 and 18.44 dB from the trim bench, schematic) the
gap is 0.13 dB at tt, 0.18 dB at fast_hot and 0.26 dB at slow_cold. At slow_cold the settled
transient gain lies under the AC gain at every code that the run holds long enough (trim 6:
19.55 dB against 19.74 dB), so that gap is the stages' large-signal gain at the pilot and not a
window that is read too early, and the FC5 check of 0.2 dB is missed there by 0.06 dB.

Reading the calibrated gain
---------------------------

The calibrated gain was read from 50 ns after DONE to the end of the run at 1600 ns, which lies
inside the recovery from the final trim change. At slow_cold the search ended by stepping from
7 to 6, and the window read 19.993 dB while code 6 settles at 19.545 dB (the same run, 150 to
250 ns after its earlier change to 6). At tt it read 20.937 dB against 20.89 dB settled. The
gain is now read over the 30 periods from 150 to 200 ns after DONE, and the run ends at
1670 ns, which adds about 4 % to its time. The bench also prints the gain over those 30 periods less that over the 15 periods
before them (``gain_drift_db``), which shows what is left of the recovery.

Where the search lands
----------------------

With the gain read settled, the 0.34 dB skew gave trim 8 at tt (20.89 dB), trim 6 at slow_cold
(19.55 dB) and trim 14 at fast_hot (20.55 dB). At tt and fast_hot the tested code lay exactly on
the comparator's threshold (0.34 and 0.42 dB output over reference, detector difference -0.7 and
-0.3 mV), so the results there were set by where the threshold lies and not by settling. The
threshold in terms of gain is

    20 dB + 20 log10(0.5 / k) + skew + chain balance

where k is the share of the generator voltage at the pins. k had fallen since the skew was set
(see the note on the reference tone and the input match), which put the threshold at about
20.9 dB at tt. The skew was then set to 0.20 dB, and it is 0.10 dB now; the results are in that note.
