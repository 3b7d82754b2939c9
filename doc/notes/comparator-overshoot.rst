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
0.041 mV (comp bench, schematic). The bench does not name the node; the weaker reset switches
at ss and -40 C hold DP and DN less well. This misses the project row of 40 mV and is open.

Longer latch and reset devices
------------------------------

A revision with 3/0.5 cross-coupled devices, 1/0.5 reset switches and a PMOS equaliser across
DP and DN was meant to cut the reset switches' share of the offset. Its reset switches carry
more channel charge when they turn off, and DP rose 243 mV above VDDD at tt (stress 1.900 V,
comp bench, schematic). It was not taken. With the gain cells ahead of the detectors the
comparator's offset counts for about 0.05 dB, and the chain's offset under mismatch is judged
by the offset bench with the comparator as it is.
