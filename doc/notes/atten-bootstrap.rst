Tap switch bootstrap time constant
==================================

A tap switch's gate follows its ladder node through the bootstrap MIM and is fed from its
level shifter through res_high_po. With 50 kohm and a 7 x 7 um MIM the time constant was about
6 ns, so at 170 MHz the gate-to-channel error was 1/sqrt(1 + (wt)^2), about 15 % of the channel
swing, and an on switch on a clipped node came close to 1.89 V. The time constant must be at least 25 ns and
still settle within the 9-cycle wait of the search (225 ns).

The first choice kept the MIM small and lengthened the resistor: five 49 um fingers (about 220
kohm) into an 8 x 8 um MIM. On the schematic it moved step 5 at fast_hot from 5.82 to 5.63 dB
(tt 5.84, slow_cold 5.86), with the other steps unchanged within 0.1 dB. The same 8 x 8 um MIM
with the old 49 um resistor gave 5.81 dB, so the long resistor caused it. A 49 um resistor with
a 17 x 17 um MIM gave 5.79 dB at fast_hot.

We use two 49 um fingers (93.97 um as drawn, about 86 kohm) into a 12 x 12 um MIM, the ladder's
own unit. A transient of the resistor, the MIM and the switch gate at tt gives a time constant
of 28.3 ns, and the gate is within 0.04 % of its final level 225 ns after a step. On the
schematic, with the resistor entered as 97.09 um before the extraction gave 93.97 um, the
steps were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
   * - tt
     - 5.98
     - 6.07
     - 6.05
     - 5.98
     - 5.82
   * - slow_cold
     - 5.95
     - 6.06
     - 6.05
     - 5.99
     - 5.85
   * - fast_hot
     - 5.99
     - 6.05
     - 6.00
     - 5.87
     - 5.98

These are the ``atten`` bench of ``signoff/bluvane.toml`` on the schematic with its wire-load
estimates, before the layout. The steps with the drawn attenuator are in the layout note.

Two effects of the longer time constant were seen in the whole circuit, both at its start:

- The ``cal`` bench reads the untrimmed gain from 20 to 58 ns, while the tap-0 gate is still
  charging through the bootstrap resistor. At tt it read 15.24 dB on the schematic and 10.74 dB
  with the extracted attenuator, against 19.74 dB with the 6 ns gate. The search itself starts
  at 60 ns and takes its first decision 225 ns later, and the calibrated gain was 20.35 dB
  (schematic, trim 8) and 20.07 dB (extracted, trim 9). That window has to start after about
  150 ns (five time constants) for the untrimmed figure to mean the settled gain.
- In the ``overload`` bench at fast_hot with the extracted attenuator, tap 0 reaches |Vgs|
  1.98 V at 600 MHz, 1.04 ns after the tone starts, measured to the bus side of the switch
  (the gate follows the node side). The worst device of that run is LNA2's xfup.xsl1 at 2.02 V
  (170 MHz, trim 0).

Tap 0 is fed from the G0 divider (see the note on tap 0 at 0 dBm), whose R1 (about 37 kohm)
charges the bootstrap MIMs of both halves. A step on ATT0 in the block bench at tt, with the
extracted attenuator, gives a time constant of 55 ns on the tap-0 gate (GS0P), and 2.5 % of the
step is still missing 225 ns after it. The search holds code 0 throughout, so its decisions do
not wait on this gate, but a change of attenuator code after calibration settles more slowly
at code 0 than at the other codes. The time constant of the other five taps is unchanged.
