Loops of the current reference
==============================

bluvane_lnaref has two feedback loops of its own:

- the CTAT loop: MC2, a common source with its drain on CD, and MC3, a follower from CD back
  onto CG, with RC from CG to VSS. It holds Vgs(MC2) across RC, which sets Ic.
- the flipped follower: MT3 onto XD, and MX4 from XD back onto X, the source of MT3. It makes
  MT3 carry exactly I0.

The fault
---------

The CTAT loop had no compensation. CD carried only drain and gate capacitance, and CG carried
MC2's large gate, so the loop's two poles sat close together around a loop gain of 100 to 125
at DC. The follower loop's 1 pF on XD sat close to the pole at X, which carries MT4's gate.

The reference bench (bench/reference.py) opens the CTAT loop at MC3's gate and the follower
loop at MX4's gate and measures both by Tian's method in the whole circuit (schematic,
attenuator extracted, trim 8, high gain, attenuator code 0). On the tree before the fix:

.. list-table::
   :header-rows: 1

   * - Corner
     - CTAT loop
     - Follower loop
   * - tt
     - 1.4 deg at 32.0 MHz
     - 41.5 deg at 5.0 MHz
   * - slow_cold
     - 1.1 deg at 31.9 MHz
     - 41.0 deg at 5.7 MHz
   * - fast_hot
     - 6.0 deg at 30.2 MHz
     - 42.0 deg at 4.4 MHz
   * - ff, -40 C, 3.45 V
     - -6.0 deg at 45.1 MHz
     - 35.5 deg at 7.9 MHz
   * - ff, -40 C, 3.15 V
     - -5.4 deg at 44.8 MHz
     - 35.6 deg at 7.9 MHz
   * - tt, -40 C, 3.45 V
     - -4.3 deg at 38.2 MHz
     - 38.0 deg at 6.6 MHz
   * - ss, -40 C, 3.45 V
     - -2.5 deg at 33.2 MHz
     - 40.9 deg at 5.7 MHz

A transient of the whole circuit from its operating point (trim 0, high gain, code 0, Gear
with a 0.5 ns largest step), with VDDD dipping 50 mV for 20 ns at 0.5 us, left CD oscillating
with no decay 4 to 5 us after the dip: 423 mV peak to peak with ff at -40 C, 3.45 V, 320 mV with
tt and 214 mV with ss there. The oscillation moved the mean of IREF, so every whole-circuit
transient that disturbed the reference when cold ran on a shifted I_ref: the startup bench at
ff_cold ended with VBOT at 0.271 V, against 0.285 V at the operating point.

The earlier benches missed it because the reference was characterised for its temperature law,
mismatch and start-up, the stability and rails benches opened only the LNA loops and the two
regulator loops, and the whole-circuit transients that start from the operating point have no
disturbance.

The fix and the attempts
------------------------

The runs below are copies of the reference bench's AC deck with the capacitors changed, at
eighteen corners: the three sign-off corners and every crossing of supply and temperature with
tt, ss and ff devices, with ss and ff also at the other end of their resistors and capacitors.
Start-up figures are reruns of the startup bench's deck with the same changes.

1. A cap_mim_m3_1 from CD to VSS, with 2 pF on XD. At 1 pF on CD the CTAT loop's worst margin
   is 64.6 deg (fast_hot); at 2 pF, 75.8 deg. The follower loop's margin does not depend on it.
2. The follower loop's cap on XD: 35.5 deg worst at 1 pF, 58.8 deg at 2 pF, 69.5 deg at 3 pF.
   3 pF slowed I_ref's rise at start-up by about 0.5 us; where the current cap binds, the
   regulators then took hold later, and the startup bench gave 4.50 us at tt, -40 C, 3.45 V
   (4.01 us before the fix) and 3.53 us at ff_high_rc (3.48 us).
3. The caps to VDDD in place of VSS, which is the same for the loops and lets the supply pull
   CD up at start-up: with 2 pF on CD and 2 or 3 pF on XD, 4.19 to 4.35 us at tt, -40 C,
   3.45 V and 3.47 to 3.75 us at ff_high_rc, against 4.07 and 3.30 us with 2 pF on each to
   VSS.

The reference keeps 2 pF (31 x 31 um) from CD to VSS and 2 pF (31 x 31 um) from XD to VSS. The
operating point does not move, so I_ref's temperature law, the current cap and every AC figure
stay as they were.

Results
-------

Reference bench on the fixed tree, schematic with the attenuator extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - CTAT loop
     - Follower loop
   * - tt
     - 79.3 deg at 3.1 MHz
     - 62.8 deg at 3.0 MHz
   * - slow_cold
     - 81.8 deg at 2.5 MHz
     - 63.8 deg at 3.4 MHz
   * - fast_hot
     - 75.9 deg at 3.7 MHz
     - 61.7 deg at 2.7 MHz
   * - ff, -40 C, 3.45 V
     - 78.3 deg at 4.3 MHz
     - 58.8 deg at 4.9 MHz
   * - ff, -40 C, 3.15 V
     - 78.4 deg at 4.3 MHz
     - 58.9 deg at 4.9 MHz
   * - ff, 105 C, 3.15 V
     - 76.0 deg at 3.7 MHz
     - 62.0 deg at 2.7 MHz
   * - tt, -40 C, 3.15 and 3.45 V
     - 80.2 and 80.1 deg
     - 61.3 deg
   * - tt, 105 C, 3.15 and 3.45 V
     - 78.0 and 77.9 deg
     - 63.2 and 63.1 deg
   * - ss, -40 C, 3.45 V
     - 81.5 deg at 2.5 MHz
     - 63.8 deg at 3.4 MHz
   * - ss, 105 C, 3.15 and 3.45 V
     - 79.7 and 79.6 deg
     - 65.0 and 64.9 deg
   * - ss, -40 C, 3.15 V, low R and C
     - 82.9 deg
     - 61.0 deg
   * - ff, 105 C, 3.45 V, high R and C
     - 78.8 deg
     - 62.5 deg

The same VDDD dip at the five cold crossings (ff, tt at both supplies and ss at 3.45 V, all at
-40 C) now moves CD by 0.45 to 0.68 mV peak to peak in the first 100 ns and leaves nothing
above 1 uV on it after 1 us; IREF stays within 2.1 uV peak to peak after 1 us.

The startup bench gives 0.014 us at tt, 0.022 us at slow_cold and 0.007 us at fast_hot, as
before, and 4.07 us at tt, -40 C, 3.45 V and 3.30 us at ff_high_rc. At ff_cold the bench still
fails, as listed in signoff/pending: LNA2's lower outputs now settle at 1.087 V with VBOT at
0.285 V, the operating point, where the oscillating reference had left 1.079 V. The ramp bench
gives 1.873 V at slow_cold, 1.867 V at fast_hot and 1.8445 V at tt on the 1 us ramps, and
1.850 V at fast_hot on the 100 us ramps.

The calibration meets 19 to 21 dB at the seven crossings that only ``make crossings-cal`` runs
(20.11 to 20.50 dB, doc/crossings.rst). In the clean-clone ``.ci/run`` of the fixed tree the
calibrated gain with ff devices at -40 C is 20.67 dB at 3.45 V and 20.61 dB at 3.15 V (20.71
and 20.62 dB before, with the reference oscillating in the transient), and 20.52 to 20.91 dB
under mismatch at tt (20.42 to 20.94 dB before).
