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
     - 20.57
     - 22.79
     - 20.43
     - 17.82
     - 17.93
     - 20.40
   * - trim_range_up (dB), at least 1.0
     - 3.73
     - 6.40
     - 3.58
     - **0.60**
     - 1.83
     - 2.77
   * - trim_range_down (dB), at least 1.0
     - 3.30
     - 1.35
     - 3.08
     - 5.32
     - 5.99
     - 2.73
   * - trim_step_error (dB), at most 0.1
     - **0.238**
     - **0.173**
     - **0.161**
     - **0.220**
     - **0.203**
     - **0.282**
   * - low_gain_drop_min (dB), at least 8
     - 9.88
     - 10.37
     - 8.87
     - 8.68
     - 10.50
     - **7.83**
   * - low_gain_drop_max (dB), at most 12
     - 10.66
     - 10.61
     - 9.28
     - 9.08
     - 11.35
     - 9.15
   * - S11 (dB), at most -8
     - -11.43
     - -13.45
     - -12.61
     - -12.88
     - -13.56
     - -11.64
   * - Smallest attenuator step (dB), 5.5 to 6.5
     - 5.81
     - 5.95
     - 6.06
     - 5.99
     - 6.02
     - 5.74
   * - Largest attenuator step (dB), 5.5 to 6.5
     - 6.07
     - 6.09
     - 6.12
     - 6.22
     - 6.13
     - 6.37
   * - startup (us), at most 5
     - 0.022
     - 0.018
     - 0.007
     - 0.010
     - 0.012
     - 0.016
   * - detector_slope (mV/dB), at least 15
     - 15.3
     - 18.4
     - 17.9
     - **14.9**
     - **14.3**
     - 18.4
   * - compare_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - chain_balance (dB), -0.1 to 0.1
     - -0.055
     - -0.022
     - 0.043
     - 0.043
     - **0.107**
     - -0.055
   * - comp_errors, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comp_stress (V), at most 1.89
     - 1.763
     - 1.875
     - 1.866
     - 1.760
     - 1.790
     - 1.858
   * - comp_above_vddd (mV), at most 40
     - 22.3
     - **50.3**
     - 31.8
     - 18.0
     - **76.8**
     - 12.3
   * - comp_below_vss (mV), at most 40
     - 6.5
     - 13.4
     - 10.4
     - 8.1
     - 28.8
     - 5.7
   * - ramp_state_errors, 0
     - 0
     - 0
     - **2**
     - 0
     - 0
     - 0

What the crossings show
-----------------------

- The calibration range is short at ff_hot_low_supply: trim 15 gives 0.60 dB above 20 dB, so the
  search still reaches 20 dB but with less than the 1 dB of range the trim rows ask for. The
  gain at trim 8 (17.82 dB) sits at the low edge of the 17.75 to 23.25 dB window, and so does
  ss_low_rc (17.93 dB).
- At ff_high_rc the low-gain drop falls to 7.83 dB at one code, under the 8 dB of the low-gain
  table's rows.
- At ss_low_rc the detector slope falls to 14.3 mV/dB, the chain's balance moves to 0.11 dB,
  and a comparator node rises 76.8 mV above VDDD (66.5 mV at slow_cold, where the row is
  already open).
- At ff_cold two level-shifter outputs end in the wrong state after the supply ramps
  (ramp_state_errors 2). The shifters sit in the attenuator and at LNA2's switch lines, so this
  is a functional fault at that crossing and the first to mend.
- The trim step error is over 0.1 dB at every crossing, as at the sign-off corners.

The overload bench at ss_cold_high_supply (ss, -40 C, 3.45 V), where LNA1's clamp onsets sit
highest against the rail, gives 1.921 V on LNA1's MN4N (|Vds|, 170 MHz, trim 15): the lower
clamps' PMOS followers leave OUTLN about 0.2 V above VMID there, against 1.78 V for the worst
LNA1 device at fast_hot. LNA2's xflp.xs5 reaches 1.914 V at trim 0 and code 5 after 64
periods (overload bench, ``make -k crossings``, schematic with the attenuator extracted).

Each of these stands in signoff/pending under a key of its own.
