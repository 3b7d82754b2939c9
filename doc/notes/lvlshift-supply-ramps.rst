Level shifter during supply ramps
=================================

Each pull-down leg of bluvane_lvlshift is MN1 (gate on the input), MN2 (gate on VMID) and the
LVT cascode MP3 (gate on VQ1). While a leg is off, its foot node (FOOT or FOOTB, between MN1 and
MN2) is held by nothing once it passes about VMID less a threshold, so any capacitance to a
rising wire lifts it. With VDDD off neither leg pulls, and the latch must come up in its
preferred state (OUT at VQ1).

Foot lifted by the input's wire
-------------------------------

The ramp bench at fast_hot gave 1.937 V (|Vds| of x212 in the extraction, MN1 of the drawn
shifter 0) while VDDD rose in 1 us with VDD on. A short deck of the extracted attenuator alone
(bias ladder, kit buffers on ATT0 to ATT5, the ramp bench's supply sequence) gave 1.943 V at
code 0 and 1.949 V at code 5, always in a shifter whose input was low, at the end of the VDDD
ramp. FOOT of the off leg followed INB, which rose with VDDD: from 1.46 V to 1.95 V. In the
cell's channel of M3 tracks FOOT ran beside INB (5.6 fF) and CASC (6.0 fF) against 2.7 fF to
VSS. The schematic has its wire loads to VSS alone, so the lvlshift bench could not show this.

The tracks were reordered so that each foot lies beside a quiet track or beside a wire that can
only pull it down or that moves only while its own leg conducts:

- FOOT between VSS and INF. INF rises only while MN1 turns on and holds FOOT.
- FOOTB between INB and CASC. INB rises only while MN1B turns on, and CASC rises only when
  the input falls, when MN1B is on.
- VMID, VQ1 and the latch nodes keep their places, and OUT, OUTB, VDDD and VQ3 stay at the
  top of the channel.

The extraction now gives FOOT 8.0 fF to VSS, 5.8 fF to INF and 0.6 fF to CASC.

Power-up state at ff and -40 C
------------------------------

At ff, -40 C and 3.45 V the lvlshift bench gave ramp_state_errors = 2. On the 1 us VDD ramp
with VDDD off, OUT came up at VQ3 instead of VQ1 at both input levels. The latch decides while
VQ3 is between 0.7 and 1.2 V, where the LVT pull-ups lead and the regular NMOS barely conduct,
so the wider MN5B (the DC skew) does not act yet and its larger gate load held LATCH back
(LATCHB 45 mV above LATCH at 0.4 us).

A 2 x 2 um MIM from LATCH to VQ3 (XCU) and another from LATCHB to VSS (XCD) carry LATCH up
with VQ3 and hold LATCHB down. At ff, -40 C the latch then leaves LATCHB 0.55 V below LATCH
at 0.3 us. Both MIMs are drawn beyond the PMOS row with their top plates on the latch nodes.

Results
-------

Schematic lvlshift bench (``signoff sim``, no mismatch samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - ramp_state_errors
     - delay_ns
     - lvlshift_stress_v
   * - ff, -40 C, 3.45 V (before)
     - 2
     - not read
     - 1.863
   * - ff, -40 C, 3.45 V
     - 0
     - 1.84
     - 1.863
   * - slow_cold
     - 0
     - 7.10
     - 1.850
   * - tt
     - 0
     - 2.67
     - 1.850
   * - fast_hot
     - 0
     - 1.69
     - 1.860

Whole circuit with the extracted attenuator, the ramp bench's decks run by hand (high-gain
mode, trim 8, 1 us ramps):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sequence
     - Codes
     - Worst stress
   * - fast_hot
     - VDDD ramped, VDD on
     - 0 and 5
     - 1.850 V, the input devices at VDDD (1.937 V in the last .ci/run)
   * - fast_hot
     - VDD ramped, VDDD on and off
     - 0 and 5
     - 1.850 V
   * - slow_cold
     - VDDD ramped, VDD on
     - 0 and 5
     - 1.780 V (1.886 V in the last .ci/run)
   * - tt
     - VDDD ramped, VDD on
     - 0 and 5
     - 1.800 V, the input devices at VDDD (1.862 V in the last .ci/run)

The 100 us ramps and the other gain states of the ramp bench were not rerun.

At the other crossings of the specification's ranges (ss at 105 C and 3.15 V, ss at -40 C and
3.45 V, ff at 105 C and 3.15 V, ss at -40 C with low resistors and capacitors, ff at 105 C
with high resistors and capacitors, and ff at -40 C and 3.45 V) the lvlshift bench gives
ramp_state_errors 0, delay_ns 1.62 to 4.73 and a switching stress of at most 1.863 V (make
crossings-blocks, with the FOOT leakers).
