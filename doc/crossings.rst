Crossings of the specification's ranges
=======================================

The three sign-off corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. We ran each block's short benches once more at
the crossings of the specification's ranges that those corners leave out, with the corners
defined in signoff/crossings/bluvane_crossings.toml and run by ``make -k crossings`` (schematic,
attenuator extracted, no mismatch samples), and the cal bench at every crossing of supply and
temperature with tt, ss and ff devices. VDDD follows VDD to the low or high end of its 3 %
range. The figures below come from the tree with the LNA core's current cap and the level
shifters' FOOT leakers; the calibrated gains, the startup rows and the reference's loop margins
come from runs with the reference's compensation capacitors. The trim rows come from a rerun of the trim bench with the 1 Tohm shunt
that its AC runs now carry; the other rows' AC runs do not carry it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 3.15 V
     - 105 C
     - high
   * - ss_cold_high_supply
     - ss
     - 3.45 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 3.45 V
     - -40 C
     - low
   * - ff_hot_low_supply
     - ff
     - 3.15 V
     - 105 C
     - low
   * - ss_low_rc
     - ss
     - 3.15 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 3.45 V
     - 105 C
     - high
   * - ss_hot_high_supply (cal only)
     - ss
     - 3.45 V
     - 105 C
     - high
   * - tt_cold_low_supply (cal only)
     - tt
     - 3.15 V
     - -40 C
     - typical
   * - tt_cold_high_supply (cal only)
     - tt
     - 3.45 V
     - -40 C
     - typical
   * - tt_hot_low_supply (cal only)
     - tt
     - 3.15 V
     - 105 C
     - typical
   * - tt_hot_high_supply (cal only)
     - tt
     - 3.45 V
     - 105 C
     - typical

Calibrated gain
---------------

Calibrated gain at 600 MHz (cal bench) at the twelve crossings of supply and temperature, with
the trim code where the search ended and the input match error 20 log10(0.5 / k) at that code,
where k is the share of the generator's pilot across the pins. The cells marked * are rows of
signoff/bluvane.toml (slow_cold, fast_hot and the three rows at the ends of the input match) and
come from its clean-clone ``.ci/run``; the others come from ``make crossings-cal``, both on the
tree with the reference's compensation capacitors, the match error from the pins' amplitude in
their cal runs. At tt, 27 C and 3.3 V the gain is 20.54 dB (trim 6, +0.92 dB).

.. list-table::
   :header-rows: 1

   * - Devices
     - -40 C, 3.15 V
     - -40 C, 3.45 V
     - 105 C, 3.15 V
     - 105 C, 3.45 V
   * - ss, high R and C
     - 19.41 dB, trim 5, -0.12 dB *
     - 20.14 dB, trim 4, +0.45 dB
     - 19.50 dB, trim 5, -0.16 dB *
     - 20.23 dB, trim 4, +0.41 dB
   * - tt
     - 20.33 dB, trim 7, +0.58 dB
     - 20.37 dB, trim 7, +0.62 dB
     - 20.11 dB, trim 8, +0.25 dB
     - 20.50 dB, trim 7, +0.70 dB
   * - ff, low R and C
     - 20.61 dB, trim 11, +0.72 dB *
     - 20.67 dB, trim 11, +0.76 dB *
     - 20.23 dB, trim 13, +0.35 dB
     - 20.45 dB, trim 12, +0.71 dB *

Every crossing lies within 19 to 21 dB. The slow corners at 3.15 V run under the core's current
cap and have the match error most below zero, so ss at 3.15 V sets the low end (19.41 dB at
-40 C, 19.50 dB at 105 C). The search
takes 46.5 cycles everywhere, and the comparator and detectors see at most 1.875 V while it
runs (ss_cold_high_supply).

Block benches
-------------

Figures outside a row's limit are in bold. The rows are the ones of signoff/bluvane.toml.

.. list-table::
   :header-rows: 1

   * - Figure, limit
     - ss_hot
     - ss_cold_high_supply
     - ff_cold
     - ff_hot_low_supply
     - ss_low_rc
     - ff_high_rc
   * - Gain at trim 8 (dB)
     - 20.41
     - 21.66
     - 18.58
     - 17.69
     - 17.86
     - 19.97
   * - trim_range_up (dB), at least 1.0
     - 3.52
     - 5.35
     - 2.01
     - **0.44**
     - 1.76
     - 2.42
   * - trim_range_down (dB), at least 1.0
     - 3.41
     - 2.61
     - 5.20
     - 5.40
     - 6.04
     - 3.19
   * - trim_step_error (dB), at most 0.1
     - **0.199**
     - **0.195**
     - **0.136**
     - **0.176**
     - **0.202**
     - **0.293**
   * - low_gain_drop_min (dB), at least 8
     - 9.66
     - 10.64
     - 9.52
     - 8.56
     - 10.45
     - **7.85**
   * - low_gain_drop_max (dB), at most 12
     - 10.53
     - 10.97
     - 10.00
     - 8.99
     - 11.24
     - 9.18
   * - S11 (dB), at most -8
     - -11.39
     - -13.02
     - -13.78
     - -12.84
     - -13.52
     - -11.48
   * - Smallest attenuator step (dB), 5.5 to 6.5
     - 5.75
     - 5.94
     - 6.06
     - 6.01
     - 6.02
     - 5.89
   * - Largest attenuator step (dB), 5.5 to 6.5
     - 6.11
     - 6.09
     - 6.12
     - 6.16
     - 6.13
     - 6.10
   * - startup (us), at most 5
     - 0.022
     - 0.018
     - **fails**
     - 0.010
     - 0.012
     - 3.30
   * - detector_slope (mV/dB), at least 15
     - 15.5
     - 18.6
     - 18.2
     - 15.2
     - **14.6**
     - 18.7
   * - detector_settle_up (ns), at most 225
     - 224.8
     - 141.4
     - 103.8
     - 175.5
     - 87.3
     - 206.5
   * - detector_settle_down (ns), at most 225
     - 211.8
     - 141.0
     - 100.2
     - 156.8
     - 92.6
     - 214.2
   * - compare_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chain_balance (dB), -0.1 to 0.1
     - -0.013
     - -0.013
     - 0.053
     - 0.020
     - 0.053
     - -0.045
   * - comp_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comp_stress (V), at most 1.89
     - 1.759
     - 1.869
     - 1.862
     - 1.760
     - 1.781
     - 1.858
   * - comp_above_vddd (mV), at most 40
     - 9.4
     - 18.6
     - 12.8
     - 10.3
     - 30.8
     - 8.1
   * - comp_below_vss (mV), at most 40
     - 6.2
     - 13.0
     - 9.4
     - 7.2
     - 27.5
     - 5.2
   * - ramp_state_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The startup bench also ran at the five calibration-only crossings: 0.019 us at ss, 105 C,
3.45 V, 0.015 and 4.07 us with tt at -40 C and 3.15 or 3.45 V, and 0.015 and 0.013 us with tt
at 105 C.

The reference bench's rows hold at every crossing: the worst loop is the flipped follower, with
58.8 deg at ff_cold, 61.0 at ss_low_rc, 62.0 at ff_hot_low_supply, 62.5 at ff_high_rc, 63.8 at
ss_cold_high_supply and 65.0 at ss_hot, and 61.3 to 64.9 deg at the five calibration-only
crossings (doc/notes/reference-loops.rst).

What the crossings show
-----------------------

- At ff_cold the startup bench fails: LNA2's lower outputs settle at 1.087 V, outside their
  window of VDD/4 +- 5 % of VDD (0.69 to 1.035 V). The current cap binds hardest there and
  raises VBOT to 0.285 V, and those inverters trip at 0.56 of the way from VBOT to VMID. Before
  the cap the same bench read 0.007 us.
- Where the cap binds, the regulators take hold only 3 to 4.5 us after the ramp, once the
  mirrored currents behind the reference's 1 us low-pass have risen, and the rails then step.
  That sets the startup figure at ff_high_rc (3.30 us) and at tt, -40 C, 3.45 V (4.07 us),
  both within the 5 us row.
- The calibration range is short at ff_hot_low_supply: trim 15 gives 0.44 dB above 20 dB, so
  the search still reaches 20 dB (19.91 dB at trim 14) but with less than the 1 dB of range
  the trim rows ask for. The gain at trim 8 (17.69 dB) lies under the 17.75 to 23.25 dB window,
  and ss_low_rc (17.86 dB) sits at its low edge. With VTOP and VBOT tied to VDD and VSS in
  place of the regulator the same AC gives 0.46 dB, so the regulated rails cost 0.02 dB there.
- At ff_high_rc the low-gain drop falls to 7.85 dB at one code, under the 8 dB of the low-gain
  table's rows.
- At ss_low_rc the detector slope falls to 14.6 mV/dB. The chain's balance (0.05 dB) and the
  comparator's highest node (30.8 mV above VDDD) are met there.
- Every level shifter ends in its state after the supply ramps at every crossing, since the
  shifter's latch nodes carry their power-up capacitors (doc/notes/lvlshift-supply-ramps.rst).
- The detectors settle within 225 ns at every crossing, but at ss_hot with only 0.2 ns to spare.
- The trim step error is over 0.1 dB at every crossing, as at the sign-off corners.

The overload bench at ss_cold_high_supply (ss, -40 C, 3.45 V), where LNA1's clamp onsets sit
highest against the rail, gives 1.867 V on LNA2's xfln.xs5 (\|Vgs\|, 170 MHz, trim 0, code 5)
and 1.843 V on LNA1's MCLN (\|Vds\|, 170 MHz, trim 15, code 0), both met (``make
crossings-overload``).

Each miss above stands in signoff/pending under a key of its own.
