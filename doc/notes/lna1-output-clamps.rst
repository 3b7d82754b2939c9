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
  sits on VMID and which carries about 20 uA from a 62 kohm res_high_po. The onset therefore
  follows the threshold from ff at 105 C to ss at -40 C. The two replica currents enter and
  leave VMID together, so the ladder carries only their difference.
- At rest the outputs sit about 0.8 V beyond the onset and the followers are off.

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
   * - 20 / 40 um, 20 uA (kept)
     - 1.784 V (MP1P)
     - -12.92 dB

The design keeps 20 / 40 um with a 20 uA replica. Doubling the replica current raises the
current at the onset without adding capacitance. The noise figure at the calibrated code moves
from 5.508 to 5.522 dB at fast_hot (nf bench), and S11 moves by 0.27 dB at tt, 0.19 dB at
slow_cold and 0.31 dB at fast_hot. That is more than the 0.1 dB aimed at, because no clamp wide
enough to hold the outputs adds less capacitance. S11 keeps more than 3.6 dB of margin to the
specification's -8 dB at every corner.

At the crossing of ss devices, -40 C and 3.45 V the clamps hold less well: the worst LNA1 device
is MN4N at 1.921 V (|Vds|, 170 MHz, trim 15, overload bench at ss_cold_high_supply), because the
PMOS followers of the lower outputs let OUTLN rise about 0.2 V above VMID before they carry the
current. A wider PMOS follower or a larger share of replica current for the lower clamps is the
next step; it moves S11 again and has not been tried.
