bluvane datasheet
=================

bluvane is the variable-gain RF input of a broadcast tuner: a differential two-stage LNA of
stacked inverters on a 3.3 V rail with thin-oxide devices, a five-stage C-2C attenuator, and a
calibration loop that trims the gain at 600 MHz to 20 dB. The attenuator is drawn, and every
figure below simulates its capacitance extraction with the other blocks as schematics (junction
areas and estimated wire loads), from ``signoff run signoff/bluvane.toml`` on the project's
machine. The typical corner is tt, 3.3 V, 27 C; slow_cold is ss, 3.15 V, -40 C, high resistors
and capacitors; fast_hot is ff, 3.45 V, 105 C, low resistors and capacitors. VDDD is 1.8, 1.75
and 1.85 V.

Operation
---------

The user sets MODE (1 for high gain), ATT[5:0] (one-hot tap, ATT0 for 0 dB) and starts a
calibration with a 600 MHz pilot of about 20 mV peak across the pins and a reference tone of ten
times that amplitude at REFP/REFN. While busy the logic forces high gain and tap 0, loads trim
8, and searches the four trim bits MSB first, 11 clock cycles a bit. It finishes in 46 cycles of
the 40 MHz clock. The search stops on the highest code whose output reads at or below the
reference. The output detector's divider is 0.20 dB weaker than the reference detector's, half
a step less the mean input match error at the codes the search reaches, which centres the
result within half a step (doc/notes/calibration-reference.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - RF input, 75 ohm differential, self-biased at VDD/2
   * - OUTP, OUTN
     - out
     - RF output to the mixer driver, biased at VDD/4
   * - REFP, REFN
     - in
     - reference tone for calibration, AC-coupled inside the reference detector
   * - SEG0 to SEG5
     - in
     - high-gain string's segment bits from bluvane_cal (1 shorts a segment), VDDD logic
   * - SEGL0 to SEGL5
     - in
     - low-gain string's segment bits from bluvane_cal, held at 0 in high-gain mode, VDDD logic
   * - MODE
     - in
     - 1 selects high gain, VDDD logic
   * - ATT0 to ATT5
     - in
     - one-hot attenuator tap, ATTn gives -6n dB, VDDD logic
   * - CMPCLK, CMPOUT
     - in, out
     - comparator clock and decision (high when the output is larger), VDDD logic
   * - VDD, VDDD, VSS
     - supply
     - 3.15 to 3.45 V; 1.75 to 1.85 V; ground

Trim tables
-----------

The trim code maps to the segment bits of both strings through two tables in
rtl/bluvane_trim_pkg.sv. Codes 0 to 15 give high-gain words 62, 60, 58, 56, 54, 52, 49, 46,
43, 40, 36, 29, 25, 19, 10 and 2, and low-gain words 59, 57, 55, 54, 52, 50, 48, 47, 45, 43, 40,
38, 36, 33, 30 and 27 (doc/notes/trim-segments.rst).

Performance
-----------

Figures from the ``.ci/run`` of this tree on a clean clone (schematic, attenuator extracted),
except where a row names another run; worst corner first. Rows still open stand in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - Result
   * - Calibrated gain at 600 MHz, attenuator code 0
     - 20 +- 1 dB
     - 19.53 dB at slow_cold (20.43 at tt, 20.09 at fast_hot); 20.32 to 20.86 dB over 8
       mismatch samples at tt
   * - Gain before calibration, trim 8, in the cal transient
     - reported
     - 18.24 dB at fast_hot (18.24 to 20.84)
   * - Calibration time
     - at most 48 cycles of 40 MHz
     - 46.5 cycles
   * - Noise figure, 600 MHz, maximum gain
     - at most 5.5 dB
     - 5.42 dB at fast_hot (4.11 to 5.42)
   * - Noise figure, worst from 170 to 860 MHz
     - reported
     - 5.82 dB at fast_hot, 170 MHz (4.47 to 5.82)
   * - S11, 170 to 860 MHz
     - at most -8 dB
     - -12.17 dB at slow_cold (-13.44 to -12.17)
   * - IIP3, 400 and 500 MHz tones, maximum gain
     - at least -10 dBm
     - -9.77 dBm at fast_hot (-6.41 at slow_cold, -5.35 at tt)
   * - IIP3, low-gain mode
     - stretch, at least 0 dBm
     - -1.39 dBm at slow_cold (1.39 at fast_hot, 4.77 at tt), open
   * - Attenuator steps, codes 0 to 5, extracted
     - 6.0 +- 0.5 dB
     - 5.88 to 6.17 dB
   * - Supply power at tt
     - at most 30 mW
     - 25.2 mW
   * - Phase margin, LNA1 and LNA2 loops
     - (project) at least 45 deg
     - 63.5 and 67.0 deg at slow_cold (63.5 and 74.0 at tt)
   * - Gain droop, 470 to 750 MHz
     - stretch, at most 1 dB
     - 0.43 dB at fast_hot (0.30 to 0.43)

Device stress
-------------

Largest |Vgs|, |Vds| or |Vgd| of any MOS device of the IP (the bench's own kit buffers are set
aside) from tools/stress.py; the limit is 1.89 V. The ramp bench runs VDD 0 to 3.45 V and back
with VDDD on and off, and VDDD up and down with VDD at 3.45 V, in high-gain mode at trims 0, 8
and 15 and in low-gain mode. The overload bench applies 0 dBm at 170, 600 and 860 MHz at the
calibrated code and both neighbours, in low-gain mode and at trims 0 and 15, each at attenuator
codes 0 and 5, until every period's peak has settled.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - slow_cold
     - fast_hot
     - Worst device
   * - 1 us supply ramps
     - 1.812 V
     - 1.861 V
     - 1.850 V
     - LNA2's xflp.xs5 at slow_cold, a device of the drawn attenuator (x170) at fast_hot
   * - 100 us supply ramps
     - 1.800 V
     - 1.770 V
     - 1.850 V
     - attenuator devices at VDDD
   * - 0 dBm input
     - 1.801 V
     - 1.752 V
     - 1.881 V
     - LNA2's segment switch xfln.xs5, 170 MHz, trim 0, attenuator code 5
   * - 0 dBm input, LNA1 alone
     - 1.682 V
     - 1.752 V
     - 1.673 V
     - MN4N and MP1P, held by the output clamps
   * - Calibration running (detectors, comparator)
     - 1.810 V
     - 1.778 V
     - 1.861 V
     - comparator

Every stress row is met. At ss, -40 C and 3.45 V the 0 dBm input gives 1.868 V on LNA2 and
1.835 V on LNA1 (doc/crossings.rst).
