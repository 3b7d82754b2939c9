Attenuator layout
=================

The attenuator and its six level shifters are drawn by ``layout/bluvane_atten.tcl``, a Magic
batch script that calls the kit's device generators (``sky130A.tcl``) and places and wires
every shape with plain paint and via commands. ``make layout`` (part of ``make all``) writes
``build/layout/bluvane_atten.gds`` and ``build/layout/bluvane_lvlshift.gds``, and redraws
``doc/plots/atten_layout.png`` from the first. The run takes about 5 s.

Floorplan
---------

- The ladder MIM units form an array of 20 columns and 4 rows at a 16 x 15 um pitch. The two
  middle rows hold the 18 units of each side with a dummy at each end, and the outer rows are
  dummies, so every active unit has a unit beside it on all sides. Dummies have both plates on
  VSS.
- The P half (its row of units, the dummy row above it and its tap slices) is one cell. The N
  half is the same cell turned through 180 degrees about the array centre. Each group of units
  (a series pair, a shunt unit, an input unit) therefore has its P and N members placed point
  symmetric about the centre, and a linear gradient moves the two sides in opposite directions.
- Along a row the units follow the ladder: CXU, CXL, then for each stage two series units and
  a shunt unit, and the termination last. Neighbouring bottom plates on one node are joined on
  M3, a bottom plate meets the next unit's top plate on M4, and the top plates of one node are
  joined on M5 over the gap between the active and the dummy row. The VSS rail of the shunt
  units runs on M3 between the P and N rows.
- Each node rises on M5 over the dummy row to its tap slice: the 12 x 12 um bootstrap MIM, the
  100 um bias resistor, the two-finger bootstrap resistor and the tap switch. The six switches
  of a side sit in one isolated p-well on VQ1, inside one deep n-well whose ring is tied to VQ3.
- The output bus runs on M3 above the switches, 0.5 um wide, with a VSS line on each side along
  its whole length, 1.15 um from it. Node wiring reaches the switches from below, so no node
  wire runs beside the bus, and no metal runs over it.
- The level shifter is drawn once (NMOS row, PMOS row turned over, a channel of 15 M3 tracks
  between them, the input resistor underneath, two 2 x 2 um MIMs beyond the PMOS row) and
  placed six times on the left. G0 to G5 run as M3 lines across both halves. The order of the
  tracks keeps each floating foot node away from rising wires (see the note on the level
  shifter during supply ramps).
- The G0 divider (R1, one 40 um finger, and R2, four 76 um fingers) lies above the top level
  shifter. Its reason is in the note on tap 0 at 0 dBm.
- The two 30 x 30 um VQ1 decoupling MIMs sit at the right-hand edge.

The block measures about 520 x 332 um (172,570 um² as signoff counts it).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INUP, INLP
     - met5
     - top edge, over the left dummy column
   * - INUN, INLN
     - met5
     - bottom edge, over the right dummy column
   * - OUTP, OUTN
     - met3
     - output bus of each half
   * - ATT0 to ATT5
     - met2
     - input resistor of each level shifter, left edge
   * - VQ1, VMID, VQ3, VDDD, VSS
     - met2
     - vertical supply lines between the level shifters and the array

Sizing against the extraction
-----------------------------

The capacitance-only extraction puts about 36 fF on every ladder node beyond the units
themselves (two bottom plates of the series units, the bootstrap MIM's bottom plate, the riser
and the long M2 line to the switch). Left alone, that raised steps 1 to 4 to 6.44 to 6.50 dB
on the block bench. The shunt units are therefore 11 um (11.25 um at node 5), so each node
again sees 2C to ground.

Each off switch also couples its node to the bus. The generator's full-length metal on both
diffusion strips gave 0.68 fF per switch in the extraction; the switch now has metal on the
lower quarter of one strip and the upper quarter of the other, which gives 0.37 fF. The rest of
the coupling, mostly the bootstrapped off gates through their gate-drain overlap, lifts the
code-5 output and is largest at fast_hot, where the MIMs are at their low corner and the wiring
is not. The termination unit is 12.9 um, chosen to centre step 5 over the corners when the
block bench still used the Sparse solver (see the note on the solver for the step benches).

Output bus
----------

The bus loads the code-0 output like the mixer driver does. In the extraction it had 55 fF to
VSS, and removing that capacitance from the extracted netlist raised the code-0 transfer by
0.38 dB at tt. Its VSS lines were 0.6 um away on both sides, and a VSS strip on M4 covered it
along nodes 0 to 2. The bus is now 0.5 um wide, the VSS lines are 0.4 um wide and 1.15 um from
it, and the M4 strip is gone, which leaves 29 fF to VSS. Without the strip, step 5 moved by
less than 0.01 dB at tt on the whole circuit. Without the side lines as well the bus had 33 fF
in all, mostly to VQ1 and VQ3, for another 0.05 dB. We kept them, because VQ3 is not
decoupled inside the block.

Node 0 has a further 32 fF to VSS, worth 0.22 dB by the same test. All capacitance on the
tap-0 gate (bootstrap MIM plate and resistor) is worth 0.08 dB, so a smaller bootstrap MIM on a
longer resistor can win back only a part of that, and it was not drawn.

Results
-------

Steps in dB at 600 MHz after the G0 divider and the bus change. The whole-circuit rows are the
``atten`` bench of ``signoff/bluvane.toml`` with the extracted attenuator (every other block
schematic). The block rows are the ``block`` bench of ``signoff/bluvane_atten.toml`` as run by
``signoff run``, the extracted attenuator alone between LNA2's 600 MHz output impedance at tt
(86 and 103 ohm a side) and the mixer-driver load, with no detector on the output. Both use KLU.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
   * - atten, whole circuit
     - tt
     - 5.90
     - 6.06
     - 6.05
     - 6.04
     - 6.09
   * - atten, whole circuit
     - slow_cold
     - 5.78
     - 6.01
     - 6.01
     - 6.01
     - 6.08
   * - atten, whole circuit
     - fast_hot
     - 5.98
     - 6.11
     - 6.10
     - 6.09
     - 6.12
   * - block
     - tt
     - 6.02
     - 6.08
     - 6.05
     - 6.04
     - 6.10
   * - block
     - slow_cold
     - 5.95
     - 6.03
     - 6.02
     - 6.01
     - 6.09
   * - block
     - fast_hot
     - 6.09
     - 6.13
     - 6.11
     - 6.09
     - 6.13

Step 1 fell by about 0.1 to 0.15 dB with the G0 divider, because tap 0 now has more
on-resistance.

The code-0 transfer (``code0_transfer_db`` of the ``atten`` bench, extracted attenuator) is
the loss that LNA2 must make up ahead of the ladder. Before is the drawn attenuator with G0 on
VQ3 and the old bus, after is the present layout. The schematic without wiring gives -6.16 dB
at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
   * - tt
     - -7.00
     - -6.95
   * - slow_cold
     - -6.73
     - -6.73
   * - fast_hot
     - -7.09
     - -6.99

The bus change gains about 0.15 dB and the divider costs 0.05 to 0.15 dB of it, most at
slow_cold, where tap 0 has the least gate drive.

``signoff run signoff/bluvane_atten.toml`` passes: no DRC error in the kit's KLayout deck or
Magic's full rules, LVS match for ``bluvane_atten`` (217 devices, with the two power-up MIMs and
the two FOOT leakers of each level shifter) and ``bluvane_lvlshift`` (21 devices), the block row
at every corner (step 5 at 6.10 dB at tt and at slow_cold and 6.13 dB at fast_hot), and the
planted fault
(``tests/faults/atten_node0_over_bus.patch``, node 0 run on M5 along the bus) fails the block
row at every corner (step 5 at 5.36 to 5.49 dB).

Solver sensitivity of the block bench at fast_hot
-------------------------------------------------

The block bench's steps at fast_hot depend on the solver's settings by more than the last
layout change moved them. Step 5 of the same deck, with the shifters' operating points equal in
every case:

.. list-table::
   :header-rows: 1

   * - Solver
     - Extraction before the track reorder
     - Current extraction
   * - KLU (the bench)
     - 6.13 dB
     - 5.75 dB
   * - KLU, gmin = 1e-9
     - 5.75 dB
     - 5.92 dB
   * - Sparse, gmin = 1e-9
     - 6.02 dB
     - 6.02 dB

Steps 1 to 4 move by up to 0.17 dB between settings in the same way. The cause is not found.
The row is met, but its figure at fast_hot carries about 0.4 dB of numerical uncertainty, and
the ``atten`` bench on the whole circuit (same corner, same extraction) gives step 5 at
6.08 dB. Once each level shifter's FOOT nodes had leakers, a DC path in the leg that is off,
the bench (KLU) gave 6.13 dB at fast_hot (signoff run of the attenuator's configuration); the
other settings have not been rerun on that extraction.

Points to know
--------------

- The GDS is written from flattened copies of the cells, because Magic leaves the
  high-resistance poly marker (86/20) out of resistors that it writes as subcells, and the
  extraction then finds ``res_generic_po``.
- ``spice/bluvane_lvlshift.spice`` keeps its wire-load estimates (Cw1 to Cw8) for the seven
  shifters of LNA2, which are not drawn. signoff refuses ideal elements in a schematic it
  compares, so make writes ``build/layout/bluvane_lvlshift.spice`` without them, and the analog
  configuration compares the drawn shifter with that copy. The devices and ports are those of
  the schematic.
- The attenuator schematic no longer has wire-load estimates or the 20 fF linear estimates of
  the switch p-well junction (also ideal elements). The extraction gives 626 fF between VQ1 and
  VQ3 where the schematic had 40 fF.
- Resistor lengths in the schematic are the extracted ones: 93.97 um for the two-finger
  bootstrap resistor (two 49 um fingers less the bend).
- The bus starts at the node-0 riser. When it was first narrowed it stopped 0.05 um short of
  the drain via of tap 0, which left tap 0 of each half unconnected (code 0 at -51 dB on the
  ``atten`` bench). The coordinate-named nets of the extraction showed the floating drain.
