Crossings of the specification's ranges
=======================================

The three sign-off corners pair slow devices with cold, low supply and high passives, and fast
devices with hot, high supply and low passives. We ran each block's short benches once more at
the crossings of the specification's ranges that those corners leave out, with the corners
defined in signoff/crossings/bluvane_crossings.toml and run by ``make -k crossings`` (schematic,
attenuator extracted, no mismatch samples). VDDD follows VDD to the low or high end of its 3 %
range.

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

Results
-------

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
     - 20.56
     - 22.77
     - 20.41
     - 17.84
     - 17.89
     - 20.30
   * - trim_range_up (dB), at least 1.0
     - 3.69
     - 6.37
     - 3.55
     - **0.66**
     - 1.79
     - 2.84
   * - trim_range_down (dB), at least 1.0
     - 3.31
     - 1.36
     - 3.09
     - 5.33
     - 6.01
     - 2.79
   * - trim_step_error (dB), at most 0.1
     - **0.286**
     - **0.170**
     - **0.161**
     - **0.225**
     - **0.201**
     - **0.332**
   * - low_gain_drop_min (dB), at least 8
     - 9.77
     - 10.29
     - 8.83
     - 8.68
     - 10.44
     - **7.83**
   * - low_gain_drop_max (dB), at most 12
     - 10.60
     - 10.56
     - 9.21
     - 9.00
     - 11.24
     - 9.07
   * - S11 (dB), at most -8
     - -11.42
     - -13.45
     - -12.61
     - -12.91
     - -13.55
     - -11.62
   * - Smallest attenuator step (dB), 5.5 to 6.5
     - 5.69
     - 5.95
     - 6.06
     - 5.89
     - 6.02
     - 5.74
   * - Largest attenuator step (dB), 5.5 to 6.5
     - 6.08
     - 6.09
     - 6.12
     - 6.20
     - 6.13
     - 6.16
   * - startup (us), at most 5
     - 0.022
     - 0.018
     - 0.007
     - 0.010
     - 0.012
     - 0.016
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
     - 0.052
     - 0.020
     - 0.052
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
     - 9.5
     - 18.6
     - 13.1
     - 10.3
     - 30.9
     - 8.1
   * - comp_below_vss (mV), at most 40
     - 6.4
     - 13.3
     - 10.0
     - 7.6
     - 28.8
     - 5.2
   * - ramp_state_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0


What the crossings show
-----------------------

- The calibration range is short at ff_hot_low_supply: trim 15 gives 0.66 dB above 20 dB, so the
  search still reaches 20 dB but with less than the 1 dB of range the trim rows ask for. The
  gain at trim 8 (17.84 dB) sits at the low edge of the 17.75 to 23.25 dB window, and so does
  ss_low_rc (17.89 dB).
- At ff_high_rc the low-gain drop falls to 7.83 dB at one code, under the 8 dB of the low-gain
  table's rows.
- At ss_low_rc the detector slope falls to 14.6 mV/dB. The chain's balance (0.05 dB) and the
  comparator's highest node (30.9 mV above VDDD) are met there since the 0.20 dB skew and the
  comparator's drain capacitors.
- Every level shifter ends in its state after the supply ramps at every crossing, since the
  shifter's latch nodes carry their power-up capacitors (doc/notes/lvlshift-supply-ramps.rst).
- The detectors settle within 225 ns at every crossing, but at ss_hot with only 0.2 ns to spare.
- The trim step error is over 0.1 dB at every crossing, as at the sign-off corners.

The overload bench at ss_cold_high_supply (ss, -40 C, 3.45 V), where LNA1's clamp onsets sit
highest against the rail, gives 1.868 V on LNA2's xfln.xs5 (\|Vgs\|, 170 MHz, trim 0, code 5)
and 1.835 V on LNA1's MN4N (trim 15), both met (overload bench run alone on this tree,
schematic with the attenuator extracted). Before the earlier clamp onsets and LNA2's island
holds the same states gave 1.914 V and 1.921 V.

Each miss above stands in signoff/pending under a key of its own.
