LNA2 feedback switches: channel levels and the cut low-gain string
===================================================================

Every feedback switch of LNA2 has an RF-floating gate, which follows the RF on its channel but
not a DC shift of it. The first circuit broke that rule in three ways:

- The channels sat wherever the stage outputs sat. At fast_hot the upper outputs are well above
  3VDD/4, so an ON low-gain-string switch (xfun.xsl3) had ``|Vgs|`` 1.877 V at the pilot.
- On a 1 us ramp-down the outputs fall faster than the decoupled VQ3. A segment switch kept its
  gate near VQ3 while its channel fell from 0.88 to 0.54 V (1.938 V at slow_cold).
- In high-gain mode the low-gain string hung off the output behind its open mode switch. Its
  OFF switches turned on for part of each cycle, rectified, and xsl0 reached 2.10 V at 0 dBm.

Sharing the segment lines between the two strings and cutting the low-gain string at both ends
does not help on its own, because every falling bit of a word change then kicks the cut island
by about 0.2 V.

Design
------

Each feedback network (one per half and side) is AC-coupled at both ends by 5 pF MIM
capacitors, and both coupled ends sit on the quarter point of their half (VQ3 for the upper PMOS
networks, VQ1 for the lower NMOS networks) through 20 kohm of res_high_po. This is how the
attenuator's ladder nodes are held.

- The high-gain string (base and six segments on SEG) always joins the two coupled ends.
- The low-gain string has its own six segment lines (SEGL, six more level shifters at the top
  level) and a cut switch at each end, driven by MODE. The cut switches' bootstrap capacitors
  and wells are on the stage side.
- The island between the cut switches is held on the coupled end beside it through 150 kohm
  at each end, so it has a resistive DC path in every mode (see the island current below).
- In high-gain mode the logic holds SEGL at one fixed word (every segment switch off), so the
  cut island is never kicked while the search runs.
- A 10 kohm resistor runs straight from each stage output to its input, outside the coupled
  network, and keeps the stage's DC feedback.

The hold time constant is about 100 ns (20 kohm at each end against 10 pF), short against a
1 us ramp. Each hold adds under 3 % to the output load.

Every bootstrapped gate is fed through 100 kohm and tied to its stage-side terminal by a 0.3 pF
MIM, about 30 ns, where the first circuit had 5 ns. The gate then lags its channel by under 4 %
at 170 MHz instead of 18 %, and it still settles within the nine-cycle wait of the search.

Island current at 0 dBm
-----------------------

A cut switch's gate follows its stage-side terminal, so in high-gain mode an open cut switch
sees the whole swing of A (or B) between its gate and the quiet island. At 0 dBm and fast_hot
the lower networks' A swings from -0.15 to 1.57 V, and the cut switch turns on at the top of
each cycle and pumps the island up. With the island held on VQ1 through 50 kohm, the island sat
0.21 V above VQ1 and drew about 4 uA out of A, which its 20 kohm hold had to supply. The
segment channels then sat 0.08 V below VQ1 while their gates stayed on VQ3, and the peak
``|Vgs|`` of the ON segment switches kept rising for hundreds of nanoseconds as the island
charged.

Holding the island on A and B instead closes that current inside the network, so A keeps its
DC level. 150 kohm at each end bridges the high-gain string with 300 kohm, which is under 1 %
of its largest resistance (trim 15).

The attempts, each the overload bench's deck for one state (170 MHz, trim 0, attenuator code
5, fast_hot, 32 periods), run alone on the schematic with the attenuator extracted:

.. list-table::
   :header-rows: 1

   * - Island hold
     - Worst device
     - Last period
     - Peak growth per period
   * - 50 kohm to VQ (before)
     - xflp.xs5 ``|Vgs|``
     - 1.8965 V (1.9228 V after 64 periods)
     - 1.6 mV
   * - 50 kohm to VQ, cut-switch gates tied to both terminals (0.15 pF each)
     - xfln.xs5 ``|Vgs|``
     - 1.8837 V
     - 0.8 mV
   * - 500 kohm to VQ
     - xfln.xs5 ``|Vgs|``
     - 1.8858 V
     - 0.4 mV
   * - 50 kohm to A and B
     - xfln.xs5 ``|Vgs|``
     - 1.8735 V
     - under 0.1 mV
   * - 150 kohm to A and B (kept)
     - xfln.xs5 ``|Vgs|``
     - 1.8803 V
     - none

With the kept holds the overload bench gives 1.881 V at fast_hot (xfln.xs5 ``|Vgs|``, 170 MHz,
trim 0, code 5, settled after 32 periods where it took 64 before) and 1.807 V at tt, the same
device. At ss, -40 C and 3.45 V the same switch reads 1.868 V over the 24 states at 170 and
600 MHz that were run (the run, under the stricter per-block settling rule then tried, was
stopped before 860 MHz). All from the schematic with the
attenuator extracted. That meets the 1.89 V limit at every corner run, but not the 1.85 V aimed
at.

The rest of the ON-switch stress is the drop across the switch itself. Each gate follows the
terminal on the A side of its segment, while the terminal on the B side is lower by the
feedback current times the switch resistance in parallel with its segment. At trim 0 the
string carries some 1.8 mA at 0 dBm, which puts 0.137 V across xs5 (80 ohm next to the
longest segment) and 0.078 V across xs1. The gates and channels otherwise sit VQ3 - VQ1 apart
(1.68 V at fast_hot with the ladder loaded). A gate tied to both terminals would halve the
drop, but its two capacitors put some 75 fF across every open segment, which at 600 MHz
would shorten the longest segment by roughly 5 % (a hand estimate) and move the trim table. Wider switches in the
upper two segments, with their segment resistors and the base resistor changed so that every
word keeps its resistance, are the next step.

The bypass resistor
-------------------

Without the 10 kohm bypass the stability bench failed at tt (schematic):

- The coupling capacitors, Miller-multiplied by LNA2's open-loop gain of about 10, put some
  27 pF on the first stage's outputs below about 50 MHz. The first stage's self-bias loop
  crosses unity near 15 MHz, and its margin fell from 107 to 43.6 degrees in low-gain mode at
  trim 0. 10 pF coupling capacitors only raised it to 48.6 degrees.
- LNA2's own loop gain fell to zero at DC, so its phase started near +180 degrees and
  tools/phase_margin.py, which unwraps from the lowest frequency, read -286 degrees. The loop
  itself was sound (58 degrees from +180 at the lower crossing near 19 MHz, 77 degrees at the
  upper one near 1 GHz).

The bypass gives the first stage a resistive load at those frequencies again and gives LNA2
negative feedback at DC. With it the first stage keeps at least 62 degrees in both modes at
tt, slow_cold and fast_hot, and LNA2's loops read normally. It costs about 1 dB of gain, which
the table change took back, and it carries only the small DC difference between the two
stages' outputs.

Results
-------

All figures are from the schematic. The overload states are those of the overload bench (0 dBm
at 170 and 600 MHz, calibrated trim, low-gain mode, trims 0 and 15, attenuator codes 0 and 5),
scanned for LNA2's devices alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - First circuit
     - Now
   * - Stress of LNA2's switches at 0 dBm
     - overload, fast_hot
     - 2.10 V (xsl0)
     - 1.879 V (xflp.xs5, trim 0, 170 MHz)
   * - Stress, 1 us ramps, every gain state
     - ramp, slow_cold
     - 1.938 V
     - 1.865 V (xfln.xs1, trim 15, VDDD ramp)
   * - Phase margin, LNA1 / LNA2
     - stability, tt
     - 107 / 69 deg
     - 62.6 / 74.5 deg
   * - Phase margin, LNA1 / LNA2
     - stability, slow_cold
     -
     - 62.2 / 67.0 deg
   * - Phase margin, LNA1 / LNA2
     - stability, fast_hot
     -
     - 71.6 / 90.8 deg
   * - Gain droop, 470 to 750 MHz
     - droop, tt / slow_cold / fast_hot
     - 1.02 to 1.28 dB
     - 0.17 / 0.16 / 0.26 dB
   * - Supply power
     - power, tt
     - 20.7 mW
     - 22.8 mW
   * - S11, 170 to 860 MHz
     - s11, tt / slow_cold / fast_hot
     - -13.3 dB at tt, -11.9 dB at slow_cold
     - -13.7 / -12.5 / -13.3 dB
   * - Start-up after a 1 us ramp
     - startup, tt / slow_cold / fast_hot
     - 0 us
     - 0.006 / 0.014 / 0 us
   * - Noise figure, maximum gain
     - nf, tt / slow_cold / fast_hot
     - 4.96 / 4.34 / 5.51 dB
     - 4.66 / 3.97 / 5.39 dB
   * - IIP3, tones at -28 dBm
     - iip3 (-28 dBm run read alone), fast_hot
     - -10.3 dBm
     - -8.1 dBm
   * - Calibrated gain, cycles, detector and comparator stress
     - cal, tt
     - 19.97 dB, 46.1 cycles
     - 19.96 dB (trim 5), 46.1 cycles, 1.833 V

At 0 dBm the worst LNA2 device is now the upper input PMOS (xmp5p, ``|Vgs|`` 1.896 V at trim 15
and 170 MHz). Its gate is the first stage's OUTUP, so this is the same excursion as the first
stage's MP1P (``|Vds|`` 1.896 V). A clamp holding OUTUP at or above about VMID bounds both at
VDD/2; that clamp is not in this schematic.

The iip3 bench itself gives no figure at fast_hot or slow_cold now, because IM3 at its lower
level lies within 10 dB of the transient's numerical floor. The figure above is the bench's
-28 dBm run alone, whose IM3 is 14 dB above that floor, with an IM3 slope of 3.0 dB/dB down to
-33 dBm.

The coupling capacitors also flatten the gain across the band. At 470 MHz they add more
reactance to the feedback than at 750 MHz, which offsets most of the stage's roll-off.
