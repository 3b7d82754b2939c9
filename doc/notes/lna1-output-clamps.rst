LNA1 output clamps
==================

LNA1's stack midpoint is the input pin, so each device that holds the midpoint against a rail
sees VDD/2 plus the pin's excursion. At 0 dBm and fast_hot the pins swing +0.24/-0.31 V, and
when an upper output clips down towards its pin the whole upper half lands on MP1: 1.892 V
at 3.45 V in the first circuit. A clamp on the pins would load them with about 1.5 pF and
4 mS each, so the outputs are clamped on their VMID side instead.

Circuit
-------

- OUTUP and OUTUN are held at or above about VMID by NMOS source followers from VDD (MCUP,
  MCUN), and OUTLP and OUTLN at or below about VMID by PMOS followers to VSS (MCLP, MCLN).
  The clamp current comes from the rails, never from the ladder.
- Each follower has its body on its source and copies a diode replica (MRU, MRL) whose source
  sits 12 kohm inside VMID and which carries 14 to 19 uA from a 41 kohm res_high_po. The onset
  therefore follows the threshold from ff at 105 C to ss at -40 C. The two replica currents
  enter and leave VMID together, so the ladder carries only their difference.
- At rest the outputs sit about 0.6 V beyond the onset and the followers are off.

Sizing
------

The follower width trades the clamp level against the capacitance that it adds to LNA1's
outputs, which moves the input match. Subset of the overload bench (170 MHz, calibrated code
and trim 15, attenuator code 0) and the s11 bench at fast_hot, schematic:

.. list-table::
   :header-rows: 1

   * - Followers (NMOS / PMOS, replica current)
     - Worst LNA1 device at 0 dBm
     - S11 at fast_hot
   * - none (first circuit)
     - 1.904 V (MP1P, trim 15)
     - -13.23 dB
   * - 40 / 80 um, 10 uA
     - 1.759 V (MP1P)
     - -12.65 dB
   * - 20 / 40 um, 10 uA
     - 1.806 V (MP1P)
     - -12.89 dB
   * - 10 / 20 um, 10 uA
     - 1.842 V (MP1P)
     - -13.02 dB
   * - 20 / 40 um, 20 uA (kept, then moved as below)
     - 1.784 V (MP1P)
     - -12.92 dB

The followers stay at 20 / 40 um, and the replica was first set to 20 uA. Doubling the replica
current raises the current at the onset without adding capacitance. The noise figure at the
calibrated code moved from 5.508
to 5.522 dB at fast_hot (nf bench), and S11 by 0.27 dB at tt, 0.19 dB at slow_cold and 0.31 dB
at fast_hot. That is more than the 0.1 dB aimed at, because no clamp wide enough to hold the
outputs adds less capacitance. S11 keeps more than 3.6 dB of margin to the specification's
-8 dB at every corner.

Onset inside VMID
-----------------

At the crossing of ss devices, -40 C and 3.45 V the clamps as first sized held less well: the
worst LNA1 device was MN4N at 1.921 V (``|Vds|``, 170 MHz, trim 15, overload bench at
ss_cold_high_supply), because a PMOS follower at ss and -40 C needs about 0.2 V of overdrive
for the 1.4 mA of a 0 dBm peak, and its onset sat at VMID. A wider follower would add
capacitance to the outputs again, so the onset was moved instead.

Each replica's source now sits on VMID through a res_high_po, so the replica current puts the
onset inside VMID by one resistor drop, and both replica resistors from the rails went from
62 to 41 kohm, so the followers start from a larger current. The two replica currents still
enter and leave VMID together. At rest the outputs sit 0.6 to 0.73 V outside the onset (op at
tt, fast_hot and ss, -40 C, 3.45 V), so the followers stay off at the pilot.

The attempts, each the overload bench's deck for one state (170 MHz, trim 15, attenuator
code 0, ss, -40 C, 3.45 V, 32 periods) run alone on the schematic:

.. list-table::
   :header-rows: 1

   * - Source resistor, rail resistors
     - Onset inside VMID
     - Worst LNA1 device at 0 dBm
   * - none, 62 kohm (before; overload bench)
     - 0
     - 1.921 V (MN4N ``|Vds|``)
   * - 6 kohm, 62 kohm
     - 0.074 V
     - 1.8824 V (MN4P and MN4N ``|Vds|``)
   * - 9 kohm, 62 kohm
     - 0.102 V
     - 1.8727 V
   * - 12 kohm, 41 kohm (kept)
     - 0.164 V
     - 1.8300 V

The overload bench now gives LNA1 1.673 V at fast_hot (MP1P ``|Vds|``), 1.682 V at tt and
1.752 V at slow_cold (MN4N ``|Vds|``), where it gave 1.787 and 1.774 V before and stopped at
slow_cold. At ss, -40 C and 3.45 V it gives 1.835 V (MN4N ``|Vds|``, 170 MHz, trim 15) over
the 24 states at 170 and 600 MHz that were run, with the stricter per-block settling rule
then tried on the bench. All from the schematic with the attenuator extracted.

The onset resistor scales with the replica current, so the onset is 0.185 V inside VMID at tt
and 0.232 V at fast_hot (operating point at trim 8, attenuator code 0). No capacitance is added to the
outputs.
