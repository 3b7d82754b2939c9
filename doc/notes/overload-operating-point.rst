Overload bench at slow_cold
===========================

In the run of ``.ci/run`` on the tree before the whole-circuit transients were moved to KLU,
the overload bench stopped at slow_cold on its sixth state (170 MHz, trim 8, attenuator code
5). The transient's operating point failed, and the bench refuses a transient that would start
from a guess. The five states before it gave LNA1 at 1.778 V at most.

Cause
-----

We reran that state's deck at slow_cold (schematic, attenuator extracted) with the Sparse
solver and stopped it after its operating point. Dynamic gmin stepping, true gmin stepping and
source stepping all failed. A plain ``op`` of the same circuit converged, so the state has a
solution, but a poorly conditioned one. To find the nodes behind it we compared two converged
operating points taken with gmin at 1e-12 and 1e-9 S:

- The FOOT and FOOTB nodes of every level shifter (the node between MN1 and the cascode MN2
  in each pull-down leg) moved from 1.154 to 0.986 V. In the leg that is off, MN1 has no gate
  drive and MN2 is cut off once FOOT rises to about VMID less a threshold, so the node is held
  only by subthreshold leakage. At ss and -40 C that conductance lies below gmin, which means
  the node has no DC path that the simulator can see.
- The comparator's SR latch (Q, QB, CMPOUT) landed in either state. With CMPCLK low the latch
  is bistable, which is a proper state and not a missing path.
- No node of LNA1 or LNA2 moved by more than 1.3 mV.

A 1 pS resistor from each of the 38 FOOT and FOOTB nodes to ground made the failing state
converge with Sparse, and so did the attenuator's 12 or the other 26 alone. The same resistors
on the 22 comparator nodes did not help.

Status
------

With KLU, which the whole-circuit transients now use, the transient operating point converges
in every state of the overload bench at tt, slow_cold, fast_hot and at ss, -40 C, 3.45 V (12
states at each, one short transient per state, schematic with the attenuator extracted). The
overload bench then ran to its end at slow_cold: 1.752 V for the whole circuit and for LNA1
(MN4N ``|Vds|``, 170 MHz, trim 15, code 0), schematic with the attenuator extracted, with
every block's peak required to settle (a stricter rule than the bench's own, see the note on
the bench's run time).

That result depended on the solver's pivoting, not on the circuit. The fix that belongs in the
circuit is a DC path for FOOT and FOOTB in bluvane_lvlshift.

Once LNA1 and LNA2 ran on the regulated rails of bluvane_lnareg, the transient operating point
failed again at slow_cold with KLU (170 MHz, calibrated code, attenuator code 5; true gmin and
source stepping both failed), and the overload bench stopped there (signoff run of that tree).
A 1 TOhm shunt from every node to ground (rshunt) did not mend that state. Letting Newton run
400 iterations before gmin stepping (itl1=400) converged that state but not three others
(trim 0 at code 0, trim 6 at code 5 and low gain at code 5 at calibrated trim 6; the next
signoff run), where ngspice fell back to its transient operating point. Comparing operating
points at gmin 1e-12 and 1e-9 S in one of them again moved every FOOT and FOOTB node by 0.17 V;
besides them only nodes of the regulator's clamps and the comparator moved by more than 13 mV.
Nodesets from the calibrated state's operating point did not help either: with them the same
bench failed in other states (trim 0 and trim 15), because the digital inputs and the shifters'
latches differ between states.

Fix
---

Each leg of bluvane_lvlshift has a leaker, a 0.42/0.5 um NMOS from VMID to FOOT gated by the
other leg's input. It is on while its leg is off, and FOOT settles near VDDD less a threshold
(1.19 V at slow_cold), about where leakage left it. It turns off as the leg turns on, so it adds
no static current. In steady operation its largest voltage is VMID across it while the leg
pulls down, but while VDDD ramps with VDD on its \|Vgs\| reached 1.873 V at slow_cold, the worst
device of the 1 us ramps (ramp bench, .ci/run of this tree). The
drawn shifters in the attenuator carry the same two devices. With the leakers in a copy of the
netlist, the four states that had failed converged by true gmin stepping (their decks rerun at
slow_cold outside the bench), and the overload bench ran to its end at every corner (overload
bench, schematic with the attenuator extracted and the leakers drawn).
