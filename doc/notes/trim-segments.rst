Trim segments and the two trim tables
=====================================

Segments
--------

The trim needs steps of about 7 % of the feedback resistance, about 40 ohm at the low end of
the string. res_high_po has about 73 ohm of contact resistance even at its widest model
(w = 5.73 um), so segments of a few tens of ohms cannot be drawn in it.

The base of each feedback string stays in res_high_po, and the six trim segments use
res_generic_po (about 50 ohm per square). Each segment is sized so that its open-minus-shorted
resistance, with the 80 ohm switch across it, follows a binary series.

High-gain table
---------------

The 16 high-gain words are picked from an AC sweep of all 64 segment words at 600 MHz at tt,
slow_cold and fast_hot, with fast_hot at 3.15 V for the range. The pick is the chain of 16 words
whose largest step error over the three corners is smallest, with at least 1.05 dB of range
both ways at all four conditions. Switch resistance and parasitics are inside the table.

Low-gain table
--------------

The low-gain string is in parallel with the high-gain string in low-gain mode, so one word
cannot serve both modes. With the first circuit's shared word the drop from high gain ran
from 6.0 to 13.0 dB over the codes. The low-gain words come from sweeps of the 64 low-gain
words at tt with the high-gain words of codes 0, 8 and 15, interpolated by the high-gain gain
of each code, for a drop of 9.95 dB at tt. A given low-gain word drops about 1.0 dB less at
fast_hot and 1.1 dB more at slow_cold than at tt, so 9.95 dB centres the 8 to 12 dB window.

Results
-------

Trim bench on the schematic, table of this revision.

.. list-table::
   :header-rows: 1

   * - Condition
     - Gain at trim 8 (dB)
     - Step error (dB)
     - Range up, down (dB)
     - Low-gain drop (dB)
     - Smallest low-gain step (dB)
   * - tt
     - 21.36
     - 0.117
     - 4.74, 2.38
     - 9.85 to 10.02
     - 0.33
   * - slow_cold
     - 20.98
     - 0.160
     - 4.74, 3.23
     - 10.91 to 11.17
     - 0.39
   * - fast_hot
     - 18.87
     - 0.157
     - 1.65, 4.36
     - 8.65 to 8.97
     - 0.27
   * - fast_hot at 3.15 V
     - 18.29
     - 0.178
     - 1.20, 4.92
     - 8.72 to 9.11
     - 0.28
   * - slow_cold at 105 C
     - 21.03
     - 0.172
     - 4.24, 2.93
     - 9.96 to 10.66
     - 0.38
   * - fast_hot at -40 C
     - 20.79
     - 0.161
     - 3.98, 2.74
     - 8.86 to 9.31
     - 0.22

Step error not met
------------------

Every step must be 0.5 +- 0.1 dB. We have not met that at every corner:

- First circuit, table from tt alone: 0.252 dB at fast_hot (0.167 at tt).
- Coupled network without the bypass resistor, table picked over the three corners: 0.173 dB,
  but 20 dB less the gain at trim 0 was only 1.02 dB at tt. The table taken instead kept
  1.31 dB there and gave 0.198 dB at slow_cold.
- Coupled network with the 10 kohm bypass, table picked over the three corners: 0.160 dB at
  slow_cold, 0.178 dB at fast_hot and 3.15 V (table above).

With the island holds of the feedback networks taken to their coupled ends (150 kohm), the
same table gives 0.217 dB at fast_hot, 0.122 dB at tt and 0.148 dB at slow_cold (trim bench,
schematic with the attenuator extracted), and 0.161 to 0.332 dB at the crossings.

Two limits remain. The 64 words form a grid of equal resistance steps, and the gain in dB is
steepest at the low codes, so even a table picked for one corner alone leaves 0.07 to 0.11 dB.
The gain per ohm also changes with the corner: the stage's own output resistance sits in its
gain, and the 64 words span 6.4 dB at fast_hot against 8.5 dB at slow_cold. That spread alone
is about 13 % of a step each way. Meeting 0.1 dB needs either a seventh segment line or a
stage whose gain depends less on its output resistance.
