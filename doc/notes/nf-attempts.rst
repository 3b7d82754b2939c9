Noise figure at the hot corner
==============================

The noise figure at maximum gain misses the specification's 5.5 dB at fast_hot (105 C) by a
few hundredths of a dB. Per-device contributions from ``.noise`` with one point per summary
show that the common-source NMOS of the lower inverters of the first stage (MN4) gives about
60 % of the output noise, and the common-source PMOS of the upper inverters (MP1) about 20 %.
The common-gate input devices, whose noise the cross-coupling cancels, give about 2 %.

Recorded attempts at fast_hot, nf bench on the schematic:

1. First cut, first stage 72/0.35 PMOS and 24/0.15 NMOS, 24 kohm midpoint hold: 5.61 dB.
2. Both stages on longer channels (NMOS 0.25 or 0.5 um, PMOS 0.5 um): 6.96 dB. Less gm for
   the current in MN4 raised its input-referred noise.
3. Stage current raised 1.4 times, lower PMOS doubled, MN4 at L = 1 um: 9.15 dB.
4. Short channels again, lower PMOS 200/0.35, MN4 36/0.15 at higher current: 6.16 dB, 28 mW.
5. First stage 1.25 times wider (90/0.35, 30/0.15): 5.57 dB; 1.5 times wider: 5.79 dB.
6. As 5 at 1.25 times, with the first stage's feedback resistors raised from 12 to 24 kohm:
   5.52 dB. MN4 at 45 um on top of that: 5.93 dB.

The design keeps attempt 6. With the first circuit's trim table the signoff run gave 5.508 dB
at fast_hot, 4.96 dB at tt and 4.34 dB at slow_cold. The figure moves with the calibrated trim
code, because LNA2's feedback string sets how much of LNA2's noise reaches the output, and a
gain that lands one code higher or lower shifts the figure by about 0.1 dB.

Second circuit
--------------

LNA2's inverters grew from 0.65 to 0.8 copies of the first stage's, for 2 dB more untrimmed gain,
so the search now lands on a code with less LNA2 feedback at fast_hot, and LNA1's output clamps
add a little capacitance at LNA2's input. The bench now judges the calibrated code and both its
neighbours. At fast_hot it gives 5.430 dB at the calibrated code 12, 5.361 dB at code 13 and
5.498 dB at code 11, so the row is met by 2 mdB (nf bench, fast_hot, schematic with the
attenuator extracted). The breakdown at fast_hot (one-point ``.noise`` summary of the first
circuit at code 13) still puts 61 % of the output noise in MN4 of the lower inverters, 19 % in
MP1 of the upper ones, and under 5 % in any other device; the 8 kohm load gives 1.2 %. The
lower half carries the NMOS as its common-source device and the PMOS as its common-gate one, so
its signal gm is smaller and its noise larger than the upper half's. The 5.2 dB aimed at needs a
first stage whose lower half is rebalanced, with LNA2's copies following it.

Third circuit
-------------

At 105 C and the low supply the figure rose to 6.02 dB with slow devices. The first stage's
cross-coupling grew from 1.6 to 4.6 pF and its self-bias fell from 24 to 8 kohm
(doc/notes/hot-low-supply-noise.rst), and the nf bench now gives 5.186 dB at fast_hot and
5.772 dB at ss, 105 C, 3.15 V, which stays listed in signoff/pending.
