Tap 0 at 0 dBm
==============

Tap 0 is turned on with its gate about 0.2 V below VQ3. Level shifter 0 drives G0 through a
divider of res_high_po (R1, 40 um, about 37 kohm) with the rest (R2, four 76 um fingers in
series, about 280 kohm) to VQ1, so G0 sits at 0.88 of the way from VQ1 to VQ3 at code 0 and on
VQ1 at every other code. The other five taps keep their gates on VQ3.

The failure
-----------

With 0 dBm at the pins, LNA2's outputs clip and node 0 swings from about 0.37 to 1.21 V at
fast_hot. The on tap-0 switch reached |Vgd| 1.98 V with the drawn attenuator (limit 1.89 V).
The bootstrapped gate follows node 0 well, so |Vgs| stays near its DC value of 1.76 V. The bus
does not follow. The load current (200 fF MIM, 8 kohm, bus and detector input) flows through
the switch, and at the clipped edges OUTP lags node 0 by up to 0.33 V, all of which lands
between the gate and the bus-side terminal.

The gate is referred to node 0, so any fix that keeps the full VQ1 to VQ3 drive leaves that lag
on the switch. We weighed these options:

- Split bootstrap capacitor, half to each channel terminal. At code 5 tap 0 is off and its gate
  floats at RF, so the two halves in series couple node 0 to the bus with about 75 fF against
  the 1 fF that step 5 allows. Rejected by analysis, not simulated.
- Wider tap 0. Its off-state coupling from node 0 sets step 5. Rejected.
- A p-well below VQ1, so that node 0 no longer forward-biases the source junctions at
  105 C. That removes the 30 mV sag of VQ1 in the 0 dBm run, not the 0.33 V lag. Not
  simulated.
- Slower edges at node 0. Capacitance on node 0 costs code-0 gain, which is already short.
- Lower on level of the gate. This takes the same amount off |Vgs| and |Vgd| at the cost of
  some on-resistance, which only code 0 sees. Chosen.

Results
-------

Largest tap-0 voltages at 0 dBm in high-gain mode at code 0, from the states of the
``overload`` bench run by hand with the extracted attenuator (every other block schematic).
Before is the drawn attenuator with G0 on VQ3. Trim 14 is the calibrated code at fast_hot after
the change, trim 15 before it.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Trim
     - Tone (MHz)
     - abs(Vgs) (V)
     - abs(Vgd) (V)
     - abs(Vds) (V)
   * - Before
     - fast_hot
     - 15
     - 600
     - 1.757
     - 1.982
     - 0.327
   * - After
     - fast_hot
     - 15
     - 600
     - 1.510
     - 1.749
     - 0.357
   * - After
     - fast_hot
     - 14
     - 600
     - 1.506
     - 1.745
     - 0.350
   * - After
     - fast_hot
     - 15
     - 170
     - 1.522
     - 1.651
     - 0.175
   * - After
     - fast_hot
     - 14
     - 170
     - 1.514
     - 1.646
     - 0.169
   * - After
     - tt
     - 15
     - 600
     - 1.444
     - 1.712
     - 0.458
   * - After
     - slow_cold
     - 15
     - 600
     - 1.372
     - 1.661
     - 0.453

In every run of the table tap 0 is the most stressed of the twelve tap switches. On the schematic at
fast_hot (trim 15, 600 MHz) the same state gave 1.985 V before and 1.765 V with the divider.

``signoff sim signoff/bluvane.toml overload --corner fast_hot`` still fails stress_0dbm, on
LNA2 alone. Before the change it gave 2.017 V (LNA2's xfup.xsl1, 170 MHz, trim 0), and tap 0
(x53) was the worst device of the 600 MHz code-0 states at 1.982 V. After it, it gives 2.113 V
(LNA2's xfln.xsl0, 170 MHz, calibrated, code 5), and the worst device of each 600 MHz state is
in LNA1 or LNA2, except in low-gain mode, where it is a level-shifter device of the attenuator
at 1.850 V. The figure rose because the code-0 transfer at fast_hot rose by 0.1 dB and moved
the calibrated code from 15 to 14, and in that state LNA2's xfln.xsl0 reaches 2.11 V.

Side effects
------------

- The divider draws about 5.4 uA from VQ3 into VQ1 at code 0. In the 0 dBm run at fast_hot
  VQ1 moved from 0.794 to 0.827 V before to 0.811 to 0.844 V after.
- Tap 0 has more on-resistance, which cost 0.11 dB of code-0 transfer at tt and 0.15 dB at
  slow_cold on the schematic. Step 1 falls by the same amount (5.78 dB at slow_cold on the
  whole circuit, limit 5.5 dB).
- G0 is now fed through R1, which is shared by both halves, so the tap-0 gate settles more
  slowly. See the bootstrap note for the measured time constant.
