Comparator overshoot above VDDD
===============================

The first StrongARM comparator decided correctly at every corner, but its SR latch, buffers
and output overshot VDDD by 80 to 130 mV on their edges, for a device stress of 1.92 to 1.98 V
against 1.89 V (comp bench). The fast set edge of Q coupled into QB through the latch devices,
the reset edge of GN lifted the SR stack nodes, and clock feedthrough lifted the drain nodes
held only by switches that were turning off.

The latch and buffer devices were made smaller and longer, small MIMs were placed on Q, QB, GP
and GN, an equalizer was added between the latch nodes, and the clock input filter was raised
to 80 kohm. The decision now takes about 1.15 ns instead of 0.6 ns, which the 25 ns clock high
time leaves room for, and the stress is at most 1.861 V in the comp bench and 1.885 V in the
whole-circuit calibration at fast_hot.

Latch drain nodes lifted at the start of a decision
---------------------------------------------------

The bench's node excursions (``above_vddd_mv``, ``below_vss_mv``) showed that DP and DN rose
180 mV above VDDD at ff, -40 C and VDDD = 1.85 V, and 165 mV at tt, within 0.2 ns of the tail
switch turning on (comp bench, schematic). No channel current flows into DP at that moment.
As ST falls, the 6/1 latch input pair forms its channel and takes part of that charge from its
drains, which only the 1 um reset switches hold. The stress figure stayed under 1.89 V only
because ST fell at the same time.

A smaller tail switch (0.5/0.5) made it worse (229 mV), because the pair then turned on later,
when the reset switches were already weaker. A 2/0.5 pair brought the lift to 46 mV, reset
switches of 4 um alone to 76 mV, and the two together (2/0.5 pair, 2 um drain reset switches)
to 32 mV. The latch pair's offset is divided by the preamplifier's gain of about 10, so its
larger mismatch adds about 0.5 mV at the input.

The first buffer's outputs FP and FN each have a 2/2 um MIM, so the reset edge of LP and LN
no longer steps them past the rails through the inverters' gate-drain capacitance.

Results at ff, -40 C, VDDD = 1.85 V (comp bench, schematic): stress 1.866 V (1.882 V before),
DP 31.8 mV above VDDD, lowest node 10.4 mV below VSS, kickback 2.5 mV (11.0 mV before),
offset 0.075 mV, no decision errors.

At tt the highest node was 27.3 mV above VDDD and the stress 1.814 V, and at fast_hot 16.7 mV
and 1.861 V, with offsets of 0.055 and 0.041 mV (comp bench, schematic).
At slow_cold (VDDD = 1.75 V) the same bench gave a stress of 1.783 V, but a node still rose
66.5 mV above VDDD and another fell 22.2 mV below VSS, with no decision errors and an offset of
0.041 mV (comp bench, schematic). The next section traces and mends it.

Drain nodes at ss and -40 C
---------------------------

The comp bench's deck, rerun with every internal node written out, named the nodes: DP and DN
rose 66.5 mV above VDDD at slow_cold and 76.8 mV at ss, -40 C, 3.15 V with low resistors and
capacitors, within 1 ns of the rising clock edge, and LP and LN 33 and 40 mV (schematic). The
drain reset switch MRDP turns off once CLKF is within |Vtp| of VDDD. The rest of the edge
still couples into DP through its gate overlap capacitance, and |Vtp| is largest at ss and
-40 C. The tail current drains that charge only as fast as the pair conducts.

Two changes act on it:

- A 3 x 3 um MIM from each drain node to VSS divides the coupled step. 2 x 2 um MIMs left DP
  43 mV above VDDD at ss, -40 C with low resistors and capacitors.
- The clock filter went from 80 to 120 kohm, so more of the edge comes while the tail already
  draws current. With the MIMs alone LP and LN stayed at 39.6 mV there, and with both 29.6 mV.

The decision takes longer (resolve_ns 2.29 at slow_cold against 1.32 before, clk_to_out_ns 6.17
against 5.13), well inside the 25 ns clock high time.

Results of the comp bench (schematic, no mismatch samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - above_vddd_mv
     - below_vss_mv
     - comp_stress_v
     - comp_offset_mv
     - comp_errors
   * - slow_cold
     - 25.3 (66.5 before)
     - 22.2
     - 1.775
     - 0.041
     - 0
   * - tt
     - 11.3 (27.3 before)
     - 8.3
     - 1.810
     - 0.055
     - 0
   * - fast_hot
     - 10.7 (16.7 before)
     - 7.4
     - 1.861
     - 0.041
     - 0
   * - ss, -40 C, 3.15 V, low R and C
     - 30.9 (76.8 before)
     - 28.8
     - 1.781
     - 0.085
     - 0
   * - ss, -40 C, 3.45 V
     - 18.6 (50.3 before)
     - 13.3
     - 1.869
     - 0.039
     - 0
   * - ff, -40 C, 3.45 V
     - 13.1 (31.8 before)
     - 10.0
     - 1.862
     - 0.075
     - 0

The detector chain's offset bench at tt (30 mismatch samples) gives chain_offset 0.327 dB
(3 sigma) and chain_balance -0.023 dB. Over its first ten samples the offsets equal those of
the comparator before the change, but for one sample that moved by one step of the bench's
ramp (0.03 dB). The cal bench calibrates to 20.55 dB at trim 14 with cal_stress 1.861 V at fast_hot, as
before, and to 20.06 dB at trim 6 with 1.778 V at slow_cold.

With the whole sequence mirrored (polarity -1) at ss, -40 C, 3.15 V with low resistors and
capacitors the figures are the same (30.9 mV above VDDD, 28.8 mV below VSS, no errors).

At the remaining crossings (ss at 105 C and 3.15 V, ff at 105 C and 3.15 V, ff at 105 C with
high resistors and capacitors) the highest node is 9.5, 10.3 and 8.1 mV above VDDD. At ss and
105 C the comparator's offset without mismatch is 0.027 mV, which signoff declines to read as
mV ("not measured"), because it lies so far under the 1 mV row.

Longer latch and reset devices
------------------------------

A revision with 3/0.5 cross-coupled devices, 1/0.5 reset switches and a PMOS equaliser across
DP and DN was meant to cut the reset switches' share of the offset. Its reset switches carry
more channel charge when they turn off, and DP rose 243 mV above VDDD at tt (stress 1.900 V,
comp bench, schematic). It was not taken. With the gain cells ahead of the detectors the
comparator's offset counts for about 0.05 dB, and the chain's offset under mismatch is judged
by the offset bench with the comparator as it is.
