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
- The output bus runs on M3 above the switches, with a VSS line on each side along its whole
  length and a VSS strip on M4 over it along nodes 0 to 2. Node wiring reaches the switches from
  below, so no node wire runs beside the bus.
- The level shifter is drawn once (NMOS row, PMOS row turned over, a channel of 15 M3 tracks
  between them, the input resistor underneath) and placed six times on the left. G0 to G5 run
  as M3 lines across both halves.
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
is not. The termination unit is 12.9 um to centre step 5 over the corners.

Results
-------

Steps in dB at 600 MHz. The whole-circuit rows are the ``atten`` bench of
``signoff/bluvane.toml`` with the extracted attenuator (every other block schematic); the
block row is ``block_step5`` of ``signoff/bluvane_atten.toml``, the extracted attenuator alone
between LNA2's 600 MHz output impedance at tt (86 and 103 ohm a side) and the mixer-driver
load, with no detector on the output.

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
     - 6.02
     - 6.06
     - 6.05
     - 6.04
     - 6.09
   * - atten, whole circuit
     - slow_cold
     - 5.94
     - 6.01
     - 6.01
     - 6.01
     - 6.08
   * - atten, whole circuit
     - fast_hot
     - 6.08
     - 6.11
     - 6.03
     - 6.15
     - 6.11
   * - block
     - tt
     - 6.11
     - 6.08
     - 6.06
     - 6.04
     - 6.09
   * - block
     - slow_cold
     - 6.06
     - 6.03
     - 6.02
     - 6.01
     - 6.09
   * - block
     - fast_hot
     - 6.16
     - 6.11
     - 6.09
     - 6.12
     - 5.75

The extracted attenuator gives 0.4 to 0.5 dB less at code 0 than the schematic did
(``code0_transfer_db`` -7.00 against -6.56 dB at tt, -7.09 against -6.60 at fast_hot), from the
node-0 and bus capacitance. Calibrated gain and the trim range see that shift: the ``trim``
bench at fast_hot gives 17.39 dB at trim 8 and 0.22 dB of range above 20 dB with the extracted
attenuator, and 18.35 dB and 1.19 dB with the present schematic (no wire loads, resized units).

``signoff run signoff/bluvane_atten.toml`` passes: no DRC error in the kit's KLayout deck or
Magic's full rules, LVS match for ``bluvane_atten`` and ``bluvane_lvlshift``, the block row at
every corner, and the planted fault (``tests/faults/atten_node0_over_bus.patch``, node 0 run on
M5 along the bus) fails the block row at every corner (step 5 at 5.33 to 5.60 dB).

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
