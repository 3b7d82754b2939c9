Terms the model's gain needed
=============================

The first model took the reference paper's stage gains of Section IV-A, equations (10), (14)
and (15), with the terms that the review of the first circuit had named: LNA1 loaded by LNA2's
input, the cross-coupled gate following the opposite pin by k rather than 1, the 1/ro2 term, and
the open low-gain string still conducting through its cut switches. Device parameters came
from the whole circuit's operating point (gm, gds, cgg and the drain junctions), switch
on-resistances from the operating point's gds, and the attenuator from the MIM units and the
extracted capacitances.

Each row below is one version of the model, run against the transistors' AC gain at 600 MHz over
the 16 trim codes in both modes (largest gap, schematic with the attenuator extracted). The
figures come from the model bench's own runs of that version, or, where a version was not run
whole, from its parameter decks applied by hand to the transistor gains of the bench's last run
at that corner. The last two rows are the bench's own runs at every corner.

.. list-table::
   :header-rows: 1

   * - Version
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - Equations as above, every extracted capacitance on a ladder node taken to ground
     - 0.73
     -
     -
   * - Extracted capacitances sorted: between ladder nodes into the series units, between a
       stage output and node 0 into that Cx, the stage outputs' own wiring on the stage
     - 0.47
     - 0.28
     - 0.90
   * - Feedback strings as two-ports with the switches' well junctions on their nodes
     - 1.05
     -
     -
   * - Switch on-resistance and off capacitance from each switch alone in AC
     - 0.96
     - 1.00
     - 1.05
   * - Tap-switch resistance from AC, tap gates' wiring on their nodes, detector input from
       the detector alone
     - 0.78
     - 0.82
     - 0.85
   * - Gate capacitances with overlaps from each device alone, gate-drain capacitance in both
       stages, node 0 shared by the two stage outputs by their own amplitudes
     - 0.34
     - 0.25
     - 0.51
   * - Every device's drain and gate admittances from its own AC run (gm, gds, cdg, cdd, cg, cgd)
     - 0.105
     - 0.154
     - 0.225
   * - Taps 1 to 5 with their own on-resistance (gate on VQ3), off taps and wiring coupling
       their nodes to the bus
     - 0.122
     - 0.185
     - 0.125

The second row agreed by chance: its LNA was 0.6 dB low on the upper halves and its attenuator
about 0.6 dB high. Once the stages were compared one by one with node voltages of the
transistor run (u1p, u2p, l1p, l2p, the attenuator's node 0 and the load), the causes were:

- The PMOS switches of the upper strings carry 28 to 84 fF of well junction each, which loads
  the upper stage outputs through the 5 pF couplers. Without them LNA2's upper halves came out
  0.6 dB high against 0.03 dB on the lower halves.
- A switch's resistance at 600 MHz is about 16 % above 1/gds of its operating point (80.8 against
  69.8 ohm for the 10 um NMOS, 251 against 216 ohm for the attenuator's tap). The switches are
  now simulated alone at their drawn width, channel on the quarter point and gate at the level
  shifter's level.
- The operating point's cgg leaves out the overlap capacitances, and with them the gate-drain
  capacitance of every stage. Each device is now simulated alone at its operating point with its
  body on its source, AC on the gate and then on the drain, which gives the transconductance and
  output admittance as conductance plus capacitance, and the gate's capacitance in total and to
  the drain.
- BSIM4 prints a PMOS device's vgs and vds with the NMOS sign. The first device runs biased the
  PMOS devices backwards, and their gate-drain and gate-source capacitances came out swapped.
- The upper and lower stage outputs differ by about 2 dB, so node 0 follows neither of them. Each
  stage's Cx load now uses its own ratio of node 0 to its output, settled in six passes.
