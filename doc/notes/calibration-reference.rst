Reference tone and the input match
==================================

The calibration bench drives REFP and REFN from sources of their own, 100 mV a side through
50 ohm, which is ten times the pilot's amplitude across matched pins (40 mV from the generator,
20 mV peak differential). Nothing in the bench senses the pins, so the calibration sees the
input match as a tester will. The comparator turns where the output detector's drive equals the
reference detector's, so the search's threshold lies at

    20 dB + 20 log10(0.5 / k) + skew + chain balance

where k is the share of the generator voltage that reaches the pins, the skew is the output
detector's and the chain balance is what the detectors and comparator add. The search ends at
the highest code whose gain lies under the threshold, up to one step below it.

Match error
-----------

k comes from the pins' 600 MHz amplitude in the cal bench. It moves a little with the trim code,
because LNA2 loads LNA1, most at fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - k at trim 8
     - k at the calibrated code
     - 20 log10(0.5 / k) at the calibrated code
   * - tt
     - 0.4758
     - 0.4736 (trim 7)
     - +0.47 dB
   * - slow_cold
     - 0.5335
     - 0.5314 (trim 6)
     - -0.53 dB
   * - fast_hot
     - 0.4772
     - 0.4892 (trim 13)
     - +0.19 dB
   * - ff, -40 C, 3.45 V
     - 0.4771
     - 0.4850 (trim 12)
     - +0.26 dB
   * - ff, -40 C, 3.15 V
     - 0.4794
     - 0.4880 (trim 12)
     - +0.21 dB
   * - ss, 105 C, 3.15 V
     - 0.5364
     - 0.5343 (trim 6)
     - -0.58 dB

These are from the cal bench of the signoff run of the tree with the first stage's 1.6 pF
cross-coupling (schematic, attenuator extracted),
fitted over the 50 ns before the first comparator clock and 150 to 200 ns after done. At
slow_cold the first stage's input impedance is higher, so the pins carry more than half of the
generator voltage. The LNA core's current cap (doc/notes/first-stage-current-cap.rst) binds
where the first stage would run strongest, cold with fast devices and a high supply, and holds
the match error there near that of the sign-off corners.

Skew
----

The search ends up to one step under its threshold, so a skew of half a step less the mean
match error at the codes that the search reaches would centre its last step on 20 dB. That mean
was +0.04 dB over tt, slow_cold and fast_hot in the table above, for a skew of 0.20 dB. With
the first stage's cross-coupling at 4.6 pF and its self-bias at 8 kohm the AC copy of the
search (tools/trimsearch.py) puts the threshold 0.43 dB higher at tt, which would call for
about -0.2 dB. A skew at or
under zero would put equal tones at or past the comparator's decision, so the skew is 0.10 dB
(the output detector's coupling cap 11.49 um square against 12 um) and the threshold lies about
0.3 dB above centre. The offset bench reads a balance of 0.0875 dB with it at tt, a chain
balance of -0.0125 dB (offset bench, tt, schematic).

The match error spreads by 1.00 dB between tt and slow_cold. With steps of about 0.45 dB in
transient, that leaves about 0.25 dB of margin on each side of the range at those corners for
any offset that moves the search by one code. The closest decisions at the three corners are
those below (cal bench, schematic, detector difference 0.5 ns before the comparator clock, about
16.5 mV/dB).

.. list-table::
   :header-rows: 1

   * - Corner
     - Closest decision
     - Detector difference
     - Margin
     - Gain if the decision flips
   * - tt
     - trim 8 cleared
     - +1.6 mV
     - 0.10 dB
     - 20.89 dB (trim 8)
   * - slow_cold
     - trim 6 kept
     - -2.5 mV
     - 0.15 dB
     - about 19.06 dB (trim 5)
   * - fast_hot
     - trim 14 cleared
     - +2.1 mV
     - 0.12 dB
     - 20.55 dB (trim 14)

A flip there stays inside the specification's 19 to 21 dB, by 0.11 dB at tt and about 0.06 dB
at slow_cold. The chain's offset under mismatch is 0.095 dB (1 sigma), so one code either way
is expected, and two codes are not. The closest decisions above come from the cal bench on the
circuit before the current cap; the cap binds only at tt there, by a few percent, and the
calibrated codes are the same on this tree.

Results
-------

.. list-table:: Calibrated gain, pilot 40 mV, reference phase 0 degrees
   :header-rows: 1

   * - Corner
     - Skew 0.34 dB, read 50 ns after done
     - Skew 0.34 dB, settled
     - Skew 0.20 dB, read 150 ns after done
   * - tt
     - 20.937 dB (trim 8)
     - 20.89 dB
     - 20.272 dB (trim 7)
   * - slow_cold
     - 19.993 dB (trim 6)
     - 19.545 dB
     - 19.503 dB (trim 6)
   * - fast_hot
     - 20.55 dB (trim 14)
     - 20.548 dB
     - 20.066 dB (trim 13)

All from the cal bench on the schematic with the attenuator extracted; the first two columns
from the circuit before the current cap, the last from the signoff run of this tree. The settled
column is read from the same runs as the first, where the final code had held for 150 ns or more (see the
note on calibration timing).

Under mismatch at tt (the eight fixed-seed samples of the cal_gain_mismatch row, skew 0.20 dB,
signoff run of this tree) seven samples ended at trim 8 with 20.353 to 20.843 dB and one at trim
7 with 20.261 dB (cal bench, tt, schematic). Mismatch in bluvane_lnaref and bluvane_lnareg moves
the cap, and with it the match error, so most samples end one code above the nominal run.

Pilot level and reference phase
-------------------------------

The pilot and the reference scale together (``pilot``), and the reference phase is a bench
parameter (``refphase``, in degrees). The detectors see only amplitudes.

.. list-table:: Calibrated gain at tt, skew 0.20 dB
   :header-rows: 1

   * - Pilot
     - Reference phase
     - Trim
     - Calibrated gain
   * - 30 mV
     - 0 degrees
     - 7
     - 20.478 dB
   * - 40 mV
     - 0 degrees
     - 7
     - 20.446 dB
   * - 55 mV
     - 0 degrees
     - 8
     - 20.808 dB
   * - 40 mV
     - 90 degrees
     - 7
     - 20.446 dB

Each is a cal bench run at tt on the schematic with the attenuator extracted, with the parameter
moved by ``signoff sim --at``, on the circuit before the current cap; the datasheet's table of
pilot levels comes from this tree. At 55 mV the stages compress a little more, so trim 8 reads
20.77 dB before the first decision against 20.86 dB at 40 mV, falls under the threshold and is
kept. The phase changes nothing that the bench prints to the third decimal.

Integration
-----------

The cal bench integrates with Gear's method at a largest step of 50 ps, because the trapezoidal
rule rang on the comparator's stack nodes and raised the stress figure to 1.885 V at fast_hot.
A largest step of 100 ps moved the gain over 25 ns windows by up to 0.016 dB and the detector
difference before the comparator clocks by up to 1.4 mV (0.08 dB), and the run took 587 s for
1700 ns against 489 s for 1600 ns at 50 ps (cal bench, tt, schematic, with another run beside
each), so the step stays at 50 ps.
