Reference tone and the input match
==================================

The calibration bench drives REFP and REFN from sources of their own, 100 mV a side through
50 ohm, which is ten times the pilot's amplitude across matched pins (40 mV from the generator,
20 mV peak differential). Nothing in the bench senses the pins, so the calibration sees the
input match as a tester will. The search's threshold then lies at

    20 dB + 20 log10(0.5 / k) + skew

where k is the share of the generator voltage that reaches the pins and the skew is the output
detector's, and the search ends up to one step below that threshold.

The first skew was 0.25 dB, half a step, for a reference that copied the pins. The match error
was expected to be one-sided, with k from 0.487 to 0.491 (a mean of 0.19 dB to take out of the
skew). The cal bench measured otherwise:

.. list-table::
   :header-rows: 1

   * - Corner
     - k
     - 20 log10(0.5 / k)
   * - tt
     - 0.484
     - +0.28 dB
   * - slow_cold
     - 0.543
     - -0.71 dB
   * - fast_hot
     - 0.491
     - +0.15 dB

These come from the pins' 600 MHz amplitude in the cal bench (schematic, 180 to 295 ns, trim
8). At slow_cold the first stage's input impedance is higher, so the pins carry more than half
of the generator voltage. With a skew of 0.06 dB (0.25 dB less 0.19 dB) the threshold at
slow_cold was 19.35 dB and the search stopped at trim 8 with 18.93 dB, below the specification's
19 dB (cal bench, slow_cold, schematic). tt ended at trim 8 with 19.91 dB and fast_hot at
trim 13 with 19.75 dB.

The skew now takes out the mean of the three measured match errors (-0.09 dB) instead, so it is
0.34 dB. The match error still spreads by 1.0 dB over the corners, which takes most of the
calibrated gain's budget of 1 dB on its own. It is set by the first stage's input impedance,
and only a flatter input match over temperature and process can narrow it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew 0.06 dB
     - Skew 0.34 dB
   * - tt
     - 19.912 dB (trim 8)
     - 20.504 dB (trim 9)
   * - slow_cold
     - 18.930 dB (trim 8)
     - 19.596 dB (trim 9)
   * - fast_hot
     - 19.750 dB (trim 13)
     - 20.169 dB (trim 14)

All from the cal bench on the schematic, reference phase 0 degrees. Five of the eight mismatch
samples at tt were run with the 0.34 dB skew and ended at trim 8 or 9, from 19.916 to
20.537 dB.

Reference phase
---------------

The reference tone's phase is a bench parameter (``refphase``, in degrees). The detectors see
only amplitudes. At tt with the 0.34 dB skew, 0, 45 and 90 degrees all ended at trim 9 with
20.504 dB, so the spread is under 0.001 dB (cal bench, schematic).

Gain before the search
----------------------

Trim 8 is held from reset until the start at 300 ns, and the gain before the search is read
over whole periods from 180 to 295 ns. The earlier window from 20 to 58 ns spanned the release
of reset and read 17.08 dB at fast_hot against 17.92 dB from AC. The outputs' DC level settles
with a time constant of about 100 ns after the logic's outputs take their reset values, and the
gain over 20 ns windows still rose by 0.003 dB per window at 300 ns (cal bench, slow_cold,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the search (cal bench)
     - AC at trim 8 (trim bench)
     - Gap
   * - tt
     - 19.919 dB
     - 20.059 dB
     - 0.14 dB
   * - slow_cold
     - 18.931 dB
     - 19.171 dB
     - 0.24 dB
   * - fast_hot
     - 17.703 dB
     - 17.887 dB
     - 0.18 dB

The gap at slow_cold is over 0.2 dB and is not a settling error, because the gain at trim 8
after the search (18.930 dB, 1.5 us) equals the one before it. In the transient the outputs'
DC level stays 30 to 60 mV above VQ1 through the whole run, while the AC operating point has
them at VQ1 (0.7875 V at slow_cold).

Integration
-----------

The cal bench integrates with Gear's method, because the trapezoidal rule rang on the
comparator's stack nodes and raised the stress figure to 1.885 V at fast_hot. The deck that
signoff wrote for slow_cold, cut to 300 ns and run in ngspice directly, gave 19.10 dB at trim 8
with Gear at 50 ps, 19.13 dB with Gear at 20 ps and 19.13 dB with the trapezoidal rule at 50 ps,
so Gear at 50 ps reads about 0.03 dB low. Those direct runs read about 0.17 dB above signoff's
own run of the same deck, whose start-up settings differ, so only their differences are used.
