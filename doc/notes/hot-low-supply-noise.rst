Noise and linearity at 105 C and the low supply
===============================================

The sign-off corners pair 105 C only with 3.45 V. At 105 C and 3.15 V each inverter of the
first stage has 1.575 V across it and the least gm for its current, and with fast devices the
untrimmed gain is the lowest of all crossings. Four rows of signoff/bluvane.toml run the nf and
iip3 benches there. Before the changes below they gave (schematic, attenuator extracted):

- NF 6.022 dB at ss, 105 C, 3.15 V (code 5 and its neighbours), 5.822 dB at tt and 5.663 dB at
  ff; 5.611 dB at tt, 105 C, 3.45 V and 5.638 dB at ss, 105 C, 3.45 V (nf bench);
- IIP3 -10.881 dBm at ff, 105 C, 3.15 V, at code 15, the upper neighbour of code 14 (iip3
  bench).

Where the noise comes from
--------------------------

A one-point ``.noise`` of the whole circuit at ss, 105 C, 3.15 V (code 5, the nf bench's
deck) puts 56 % of the output noise in the lower inverters' common-source NMOS (MN4), 16 % in
the upper inverters' common-source PMOS (MP1), 7 % in the attenuator's two output switches at
tap 0, 5 % in the first stage's common-gate devices, about 8 % in LNA2's devices and strings
and 1 % in the load. A single device's ``.noise`` at 105 C and the stage's bias gives a drain
noise of 1.9 times 4kT gm for the 30/0.15 NMOS and 0.9 times for the 90/0.35 PMOS.

Each half's signal current is (1 + k) gm of its common-gate device plus k gm of its
common-source device, where k is how far the cross-coupled gate follows the other pin. The
common-gate devices also set the input conductance, (1 + k) times the sum of their gm, which
the input match pins: the calibrated gain moves one for one with the match error
(doc/notes/calibration-reference.rst). With that conductance held, the common-source devices'
input-referred noise falls as k rises, and k was 0.75 to 0.83 at 600 MHz (tt) with the 1.6 pF
cross-coupling against the gates' own and Miller capacitance.

Attempts
--------

Study runs outside the repository: the nf bench's decks with LNA1's or LNA2's lines changed,
AC and one-point ``.noise`` at every trim code, the calibrated code from the same AC copy of
the search. These read about 0.05 dB above the nf bench. Figures are the worst of the
calibrated code and its neighbours at ss, 105 C, 3.15 V, and the change of the search's
threshold at tt (the pin-referred gain where the detector levels balance).

.. list-table::
   :header-rows: 1

   * - Change to the first stage
     - NF, ss, 105 C, 3.15 V
     - Threshold at tt
   * - none
     - 6.07 dB
     - 20.63 dB
   * - 1. cross-coupling 1.6 to 2.6, 3.9, 6.3 and 12.8 pF (36, 44, 56 and 80 um square)
     - 5.85, 5.74, 5.67 and 5.60 dB
     - +0.18, +0.28, +0.35 and +0.42 dB
   * - 2. PMOS 150/0.35 (1.67 times), alone and with 3.9 pF
     - 5.98 and 5.71 dB, 20 % more current
     - +0.49 and +0.77 dB
   * - 3. NMOS 40/0.25, with 3.9 pF
     - 5.70 dB; 30/0.25 alone lost 5.6 dB of gain
     - +0.14 dB
   * - 4. 6.3 pF and every first-stage width 1.15 times
     - 5.59 dB, 8 % more supply current
     - +0.91 dB
   * - 5. 6.3 pF and 48 kohm self-bias
     - 5.64 dB
     - +0.32 dB
   * - 6. 6.3 pF on the lower halves only, and 12.8 pF there
     - 5.78 and 5.72 dB
     - +0.17 and +0.21 dB
   * - 7. 6.3 pF and LNA2's inverters 1.25 times
     - 5.59 dB, 12 % more supply current at tt
     - +0.47 dB

Raising k is the lever that leaves the bias, the trip points and the current cap's replica as
they are. The threshold rises with it because (1 + k) raises the input conductance. More
current raises the threshold at tt further than it lowers the noise at ss, 105 C. Attempt 3
trades better (5.70 dB for +0.14 dB), but the longer NMOS moves the trip points of the first
stage's inverters, which LNA2's DC-coupled copies and the cap's replica would have to follow;
it was not carried further.

Two transients bound k and the self-bias time constant. When the supply moves, the pins' common
mode drags each cross-coupled gate by k times its own move while the inverter's trip point
moves by about half of it, and the self-bias resistor pulls the gate back only with its time
constant; a lagging gate swings its inverter's output and LNA2 amplifies that.

- With 6.3 pF and 24 kohm, when the core's regulators take hold after power-up LNA2's lower
  outputs dipped to 0.60 V at tt, outside their window, 2.8 us after the ramp (startup bench
  2.86 us; 0.024 us with 12 kohm).
- With 6.3 pF and 12 kohm, the clean-clone CI run failed stress_ramp_1us at slow_cold: 1.908 V
  |Vgs| on LNA2's mode switch (xfln.xso) while VDD ramps down with VDDD off, as LNA2's lower
  outputs fell to 0.06 V under the switch's bootstrapped gate.

One-case runs of that ramp deck (slow_cold, VDD down with VDDD off, trim 8, code 0, the ramp
bench's own deck with LNA1's lines changed) give the switch's |Vgs|:

.. list-table::
   :header-rows: 1

   * - Cross-coupling
     - 8 kohm
     - 12 kohm
   * - 2.6 pF (36 um)
     - 1.799 V
     - 1.842 V
   * - 3.2 pF (40 um)
     - 1.820 V
     - 1.865 V
   * - 3.9 pF (44 um)
     - 1.842 V
     - 1.881 V
   * - 4.6 pF (48 um)
     - 1.862 V
     - 1.893 V
   * - 6.3 pF (56 um)
     - not run
     - 1.908 V

At 6.3 pF, 6 kohm gives 1.865 V.

A lower self-bias resistance loads the first stage's outputs and raises the threshold as well:
6.3 pF with 6 kohm reads 5.82 dB at ss, 105 C, 3.15 V and +0.54 dB at tt in the study runs,
against 5.82 dB and +0.43 dB for 4.6 pF with 8 kohm.

The design keeps 4.6 pF and 8 kohm (k 0.91 to 0.94 at 600 MHz, tt) and lowers the output
detector's skew from 0.20 to 0.10 dB, which takes 0.1 dB off every threshold; equal tones still
leave the comparator low (envdet bench).

IIP3
----

The products at ff, 105 C, 3.15 V come from LNA2. The input-referred intercept read at LNA1's
upper outputs follows the trim code (-9.77, -10.48 and -11.31 dBm at codes 11, 13 and 15, 6.3 pF
and 24 kohm), so LNA2's products reach them through its feedback string, and the intercept at
the output is nearly a fixed output level: the worst neighbour's gain sets the figure.

1. 6.3 pF: the calibration lands on code 12 instead of 14, and the worst neighbour gives
   -10.32 dBm with 24 kohm and -10.147 dBm with 12 kohm (iip3 bench). At a fixed code the
   larger LNA1 gain costs 0.6 dB.
2. 12.8 pF: -10.45 dBm at code 13 (study run of the iip3 deck, 24 kohm).
3. 6.3 pF and LNA2's inverters 1.25 times (full copies of the first stage's): -9.834 dBm at ff,
   105 C, 3.15 V and -8.80 dBm at fast_hot (iip3 bench, 12 kohm). Not kept: the larger LNA2
   loads the first stage's outputs, which lowers its input impedance and raises the search's
   threshold at tt by a further 0.10 dB, to 21.05 dB with the 0.10 dB skew (AC copy of the
   search), above the cal rows' 21 dB. It also draws 26.5 mW at tt (power bench) and moves the
   trim step error at fast_hot to 0.191 dB (trim bench), against the 0.179 dB listed.

4. Kept, 4.6 pF and 8 kohm: the calibration lands on code 13 there, and the worst neighbour
   (code 14) gives -10.556 dBm, -9.89 dBm at code 13 (iip3 bench, clean-clone CI run).

Results
-------

Clean-clone ``.ci/run`` of this tree (schematic, attenuator extracted): the nf bench gives
5.186 dB at fast_hot, 5.351 dB at ff, 105 C, 3.15 V, 5.493 dB at tt, 105 C, 3.15 V and 5.772 dB
at ss, 105 C, 3.15 V (6.022 dB before), which stays listed in signoff/pending; 5.361 dB at tt,
105 C, 3.45 V comes from an nf bench run outside CI. IIP3 at ff, 105 C, 3.15 V is -10.556 dBm
(-10.881 dBm before) and stays listed. The cal bench gives 20.541 dB at tt, 20.419 to 20.944 dB
under mismatch there, 20.709 dB with ff at -40 C and 3.45 V and 19.501 dB with ss at 105 C and
3.15 V. The 1 us ramps reach 1.873 V at slow_cold and 0 dBm reaches 1.887 V at fast_hot.
The crossings' block and cal runs (make -k crossings) have not been rerun on this tree.
