bluvane datasheet
=================

bluvane is the variable-gain RF input of a broadcast tuner for 170 to 860 MHz on SKY130: a
differential two-stage LNA of stacked inverters on a 3.3 V rail with thin-oxide devices only, a
five-stage C-2C attenuator (0 to -30 dB in 6 dB steps), and a calibration loop that trims the
gain at 600 MHz to 20 dB at every corner. The loop consists of two matched envelope detectors, a
StrongARM comparator and the synthesisable logic bluvane_cal, which searches a 4-bit trim of
LNA2's feedback resistance against a reference tone.

The attenuator is drawn. Unless a figure says otherwise it comes from the clean-clone
``.ci/run`` of this tree (``signoff run signoff/bluvane.toml``), on the schematic with the
attenuator's capacitance extraction, junction areas and estimated wire loads. Figures of the
model come from model/bluvane_model.sv at the same corners.

Block diagram
-------------

::

    INP/INN ──► LNA1 ──► LNA2 ──► ATTEN ──► OUTP/OUTN ──► load
    75 ohm       ▲        ▲ ▲ ▲      ▲           │
                 │   MODE SEG SEGL  ATT[5:0]      ├──► ENVDET (output) ──┐
            bias ladder   13 level   6 level      │                      ├──► COMP ──► CMPOUT
            VQ1 VMID VQ3  shifters   shifters   REFP/REFN ─► ENVDET (ref) ┘      ▲
                                                                                CMPCLK
    CLK 40 MHz ──► bluvane_cal ──► SEG, SEGL, MODE, ATT, CMPCLK, BUSY, DONE, TRIM ◄── CMPOUT
    LNAREF (I_ref on VDDD) ──► LNAREG ──► VTOP, VBOT: the rails of LNA1's and LNA2's stacks

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - VDDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 3.30 V
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.15 V
     - 1.75 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 3.45 V
     - 1.85 V
     - 105 C
     - low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD
     - 3.15 V
     - 3.30 V
     - 3.45 V
   * - VDDD (logic and digital inputs)
     - 1.75 V
     - 1.80 V
     - 1.85 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Signal frequency
     - 170 MHz
     -
     - 860 MHz
   * - Source, differential
     -
     - 75 ohm, 1 pF a side
     -
   * - Load, each side to ground and across
     -
     - 200 fF MIM, 8 kohm res_high_po
     -
   * - Calibration clock (CLK)
     -
     - 40 MHz
     -
   * - Supply ramp time, VDD or VDDD in either order
     - 1 us
     -
     - 100 us

Operation
---------

The user sets MODE (1 for high gain) and ATT[5:0] (one-hot tap, ATT0 for 0 dB) through
bluvane_cal's request inputs and starts a calibration with a 600 MHz pilot of about 20 mV peak
across the pins and a reference tone of ten times that amplitude at REFP/REFN. While busy the
logic forces high gain and tap 0, loads trim 8 and searches the four trim bits MSB first, 11
clock cycles a bit. It finishes in 46 cycles and restores the requested mode and tap. The search
stops on the highest code whose output reads at or below the reference. The output detector's
divider is 0.10 dB weaker than the reference detector's, so the result lies within half a step
under 20 dB plus the input match error and that skew.

The calibration is referred to the real pins, so the first stage's input match enters the
calibrated gain one for one. bluvane_lnareg therefore caps the current of LNA1's and LNA2's
stacks at 630 I_ref, with I_ref from bluvane_lnaref rising about as the square of the absolute
temperature, which holds the input impedance where the stacks would run strongest (cold, fast
devices, high supply). Where the stacks run under the cap both pass devices are fully on and the
stacks see VDD and VSS within about 10 mV (doc/notes/first-stage-current-cap.rst).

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
     - low-gain string's segment bits from bluvane_cal, held at their fixed word in high-gain
       mode, VDDD logic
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
     - 3.3 V analogue rail, 1.8 V logic rail, ground

bluvane_cal (rtl/bluvane_cal.sv) runs on VDDD:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 40 MHz clock; active-low reset
   * - start
     - in
     - rising edge starts a calibration; synchronised, ignored while busy
   * - mode_req, att_req[5:0]
     - in
     - requested gain mode and tap, passed through when not busy
   * - cmp_out
     - in
     - comparator decision
   * - seg[5:0], segl[5:0], mode, att[5:0]
     - out
     - to the analogue block's SEG, SEGL, MODE and ATT
   * - cmp_clk
     - out
     - comparator clock, one pulse after each settling wait
   * - busy, done, trim[3:0]
     - out
     - search running; search finished; the trim code reached

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - start accepted: START's rising edge through a two-flop synchroniser
     - 2.5 cycles in the cal bench, whose START rises half a cycle before a clock edge
   * - each of the four trim bits: settling wait and comparator decision
     - 11 cycles (9 cycles of settling; the detectors settle in 131 to 169 ns, envdet bench)
   * - start to done
     - 46.5 cycles of 40 MHz (cal bench, every corner), at most 48

The pilot and the reference tone were moved together (the reference kept at ten times the
pilot's matched pin amplitude) and the reference alone, in runs of the cal bench outside CI on
this tree (``signoff sim`` with ``--at pilot=...`` or ``--at refscale=...``, schematic,
attenuator extracted). The nominal pilot is 40 mV from the generator, about 20 mV peak across
matched pins.

.. list-table::
   :header-rows: 1

   * - Pilot from the generator
     - Reference against nominal
     - tt
     - slow_cold
     - fast_hot
   * - 10 mV (-12 dB)
     - 0 dB
     - 20.34 dB, trim 7
     - not run
     - not run
   * - 20 mV (-6 dB)
     - 0 dB
     - 20.33 dB, trim 7
     - 19.60 dB, trim 6
     - 20.18 dB, trim 13
   * - 40 mV (nominal, CI run)
     - 0 dB
     - 20.27 dB, trim 7
     - 19.50 dB, trim 6
     - 20.07 dB, trim 13
   * - 80 mV (+6 dB)
     - 0 dB
     - 20.41 dB, trim 8
     - 19.99 dB, trim 8
     - 20.30 dB, trim 15
   * - 160 mV (+12 dB)
     - 0 dB
     - 19.52 dB, trim 15
     - not run
     - not run
   * - 40 mV
     - -1 dB
     - 19.38 dB, trim 5
     - not run
     - not run
   * - 40 mV
     - +1 dB
     - **21.14 dB**, trim 9
     - not run
     - not run

The calibration holds 20 +- 1 dB for pilots from 10 to 160 mV at tt and from 20 to 80 mV at
the other two corners. The large pilots compress LNA2 and use up the trim range: the search
ends on trim 15 at 160 mV and tt (18.55 dB at trim 8 against 20.68 dB at 40 mV) and at 80 mV
and fast_hot (17.95 dB at trim 8 against 18.22 dB), so no larger pilot is supported there. The
reference sets the target directly. At tt a reference 1 dB high moves the result to 21.14 dB,
out of the window, and one 1 dB low to 19.38 dB, so the reference must stay less than 1 dB
above ten times the pilot's matched pin amplitude.

Electrical characteristics
--------------------------

Min, typical and max are over tt, slow_cold and fast_hot, with the corner of each extreme.
Typical is tt. Figures come from the ``.ci/run`` of this tree (schematic, attenuator extracted)
unless the row names the model or another run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - Calibrated gain
     - 600 MHz, attenuator code 0, cal bench
     - 19.41 dB (slow_cold)
     - 20.54 dB
     - 20.54 dB (tt)
     - 19 to 21 dB
   * - Calibrated gain at the ends of the input match
     - as above, ff at -40 C and 3.45 V, ff at -40 C and 3.15 V, ss at 105 C and 3.15 V
     - 19.50 dB (ss, 105 C, 3.15 V)
     -
     - 20.67 dB (ff, -40 C, 3.45 V)
     - 19 to 21 dB
   * - Calibrated gain under mismatch
     - 8 samples at tt, cal bench
     - 20.52 dB
     -
     - 20.91 dB
     - 19 to 21 dB
   * - Gain before calibration
     - trim 8, cal bench just before the first decision
     - 19.00 dB (fast_hot)
     - 21.35 dB
     - 21.35 dB (tt)
     - reported
   * - Trim range above 20 dB
     - trim 15, trim bench (AC)
     - 1.81 dB (fast_hot)
     - 4.81 dB
     - 4.81 dB (tt)
     - at least 1.0 dB
   * - Trim range below 20 dB
     - trim 0, trim bench (AC)
     - 2.23 dB (tt)
     - 2.23 dB
     - 4.06 dB (fast_hot)
     - at least 1.0 dB
   * - Trim step error
     - largest gap of a step from 0.5 dB, trim bench
     -
     - 0.120 dB
     - **0.176 dB** (fast_hot)
     - at most 0.1 dB
   * - Low-gain drop
     - every trim code, trim bench
     - 8.44 dB (fast_hot)
     - 9.84 to 10.01 dB
     - 11.11 dB (slow_cold)
     - 8 to 12 dB
   * - Noise figure
     - 600 MHz, calibrated code and neighbours, nf bench (.noise)
     - 3.97 dB (slow_cold)
     - 4.53 dB
     - 5.19 dB (fast_hot); **5.77 dB** with ss at 105 C, 3.15 V
     - at most 5.5 dB
   * - Noise figure, worst in band
     - 170 to 860 MHz, nf bench
     - 4.31 dB (slow_cold)
     - 4.73 dB
     - 5.43 dB (fast_hot)
     - reported
   * - S11
     - 170 to 860 MHz, s11 bench
     - -13.14 dB (tt)
     - -13.14 dB
     - -12.73 dB (fast_hot)
     - at most -8 dB
   * - IIP3, high gain
     - 400 and 500 MHz tones, calibrated code and neighbours, iip3 bench
     - -9.42 dBm (fast_hot); **-10.56 dBm** with ff at 105 C, 3.15 V
     - -4.92 dBm
     - -4.92 dBm (tt)
     - at least -10 dBm
   * - IIP3, low gain
     - as above, low-gain mode
     - **-1.49 dBm** (slow_cold)
     - 4.43 dBm
     - 4.43 dBm (tt)
     - stretch, at least 0 dBm
   * - Attenuator steps 1 to 5
     - 600 MHz, trim 8, extracted attenuator, atten bench
     - 5.87 dB (step 1, slow_cold)
     - 5.97 to 6.09 dB
     - 6.16 dB (step 5, fast_hot)
     - 6.0 +- 0.5 dB
   * - Gain droop
     - 470 to 750 MHz, trim 8, droop bench
     - 0.30 dB (tt)
     - 0.30 dB
     - 0.43 dB (fast_hot)
     - stretch, at most 1 dB
   * - Supply power
     - tt, pilot on, trim 8, power bench
     -
     - 24.0 mW
     -
     - at most 30 mW
   * - Phase margin, LNA1 and LNA2
     - every trim code in both modes, stability bench
     - 64.4 deg (tt) and 68.5 deg (slow_cold)
     - 64.4 and 74.8 deg
     - 72.9 and 91.1 deg (fast_hot)
     - at least 45 deg
   * - Phase margin, current reference
     - CTAT and flipped-follower loops, reference bench
     - 58.8 deg (ff, -40 C, 3.45 V); 61.7 deg (fast_hot)
     - 62.8 deg
     - 63.8 deg (slow_cold)
     - at least 45 deg
   * - Start-up
     - stage outputs within 5 % of VDD after a 1 us ramp, startup bench
     - 0.007 us (fast_hot)
     - 0.014 us
     - 0.022 us (slow_cold)
     - at most 5 us
   * - Calibration time
     - start to done, cal bench
     - 46.5 cycles
     - 46.5 cycles
     - 46.5 cycles
     - at most 48 cycles
   * - Detector chain offset
     - 3 sigma of 30 mismatch samples at tt, offset bench
     -
     - 0.293 dB
     -
     - at most 0.35 dB
   * - Model against the transistors
     - gain at 600 MHz over 16 trim codes in both modes, model bench (model and schematic)
     - 0.114 dB (fast_hot)
     - 0.129 dB
     - 0.189 dB (slow_cold)
     - at most 0.5 dB

The rows above come from the clean-clone ``.ci/run`` of the tree with the reference's
compensation capacitors; the pilot table, the stress tables and the plots were run on earlier
trees, and the crossings as doc/crossings.rst says.

The logic's own figures come from runs with no corner: the self-checking bench around the model
at tt (logic bench) finds 0 failures and takes at most 46 cycles from start to done, and the
standard-cell flow on sky130hd (flow bench) routes bluvane_cal in 266 cells with 0 violations,
with setup slacks of 13.25 ns (ss, 100 C, 1.60 V) and 14.25 ns (ff, -40 C, 1.95 V) and hold
slacks of 0.374 ns and 0.156 ns at a 5 % derate. bluvane_cal has no reset synchroniser, so
RST_N must be released in step with CLK; the flow times its release as a recovery check against
CLK with the input delay of the flow's constraints.

Device stress
-------------

The limit is 1.89 V on \|Vgs\|, \|Vds\| and \|Vgd\| of every MOS device of the IP (tools/stress.py;
the benches' own kit buffers are set aside). The ramp bench runs VDD from 0 to 3.45 V and back
with VDDD on and off, and VDDD up and down with VDD at 3.45 V, in 1 us and 100 us, in high-gain
mode at trims 0, 8 and 15 and in low-gain mode. The overload bench applies 0 dBm at 170, 600
and 860 MHz at the calibrated code and both neighbours, in low-gain mode and at trims 0 and 15,
each at attenuator codes 0 and 5, until every period's peak has settled. During calibration the
cal bench scans the detectors and the comparator.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - slow_cold
     - fast_hot
     - Worst device
   * - 1 us supply ramps
     - 1.843 V
     - 1.873 V
     - 1.854 V
     - the FOOT leaker of the attenuator's sixth level shifter (\|Vgs\|, VDDD ramp) at slow_cold
   * - 100 us supply ramps
     - 1.800 V
     - 1.756 V
     - 1.850 V
     - attenuator devices at VDDD
   * - 0 dBm input
     - 1.803 V
     - 1.751 V
     - 1.882 V
     - LNA2's segment switch xfln.xs5, 170 MHz, trim 0, attenuator code 5
   * - 0 dBm input, LNA1 alone
     - 1.679 V
     - 1.750 V
     - 1.671 V
     - MN4N and MP1P, held by the output clamps
   * - Calibration running
     - 1.809 V
     - 1.777 V
     - 1.861 V
     - comparator

Every stress row is met. At ss, -40 C and 3.45 V the 0 dBm input gives 1.867 V on LNA2 and
1.843 V on LNA1 (crossings below). The worst device of each block over the three corners
follows, with the corner where it occurs. xls0 to xls5, xlsl0 to xlsl5 and xlsm are LNA2's
thirteen level shifters for SEG, SEGL and MODE, and xatt includes the attenuator's own six.
The bias ladder has no MOS device. The calibration column covers the detectors and the
comparator, the only blocks the cal bench saves.

.. include:: stress_table.rst

Trim tables
-----------

The trim code maps to the segment bits of both strings through two tables in
rtl/bluvane_trim_pkg.sv. Codes 0 to 15 give high-gain words 62, 60, 58, 56, 54, 52, 49, 46,
43, 40, 36, 29, 25, 19, 10 and 2, and low-gain words 59, 57, 55, 54, 52, 50, 48, 47, 45, 43, 40,
38, 36, 33, 30 and 27.

Plots
-----

Drawn by ``make plots`` (tools/plots.py) from the run folders of the ``.ci/run`` of this tree,
and by layout/plot_layout.py from the attenuator's GDS.

.. image:: plots/gain_frequency.png

.. image:: plots/trim_gain.png

.. image:: plots/nf.png

.. image:: plots/s11.png

.. image:: plots/calibration.png

.. image:: plots/atten_layout.png

Open items
----------

Every row below stands in signoff/pending with its reason.

- The trim step error is 0.179 dB at fast_hot (0.120 at tt, 0.148 at slow_cold) against 0.1 dB.
  The equal-resistance segment words leave 0.07 to 0.11 dB at one corner, and the gain per ohm
  differs by about 13 % each way over the corners. Three attempts are recorded.
- At 105 C and 3.15 V the noise figure is 5.77 dB with ss devices against 5.5 dB, and IIP3
  -10.56 dBm with ff devices against -10 dBm (doc/notes/hot-low-supply-noise.rst).
- The low-gain IIP3 stretch row is missed: -1.49 dBm at slow_cold against 0 dBm.
- Margins aimed at and not reached, with the rows themselves met: NF 5.49 dB at tt, 105 C,
  3.15 V against 5.2 dB, IIP3 -9.42 dBm against -8 dBm and 0 dBm stress 1.887 V against 1.85 V at
  fast_hot.
- At the crossings the low-gain drop
  falls to 7.85 dB at ff with high resistors and capacitors, and the detector slope to
  14.6 mV/dB at ss with low ones. At ff, -40 C and 3.45 V the startup bench fails, because the
  current cap raises VBOT to 0.285 V and LNA2's lower outputs settle 52 mV outside their window.
- The gain before calibration at slow_cold lies 0.26 dB under the AC gain at trim 8, against the
  0.2 dB aimed at.
- The attenuator block bench's step 5 at fast_hot moved between 5.75 and 6.13 dB with the
  solver's settings before the level shifters' FOOT leakers, and that comparison has not been
  rerun. The whole circuit's AC gain moved by up to 0.15 dB between solvers; the gain runs now
  carry a 1 Tohm shunt on every node, which makes them agree, but the nf, s11 and stability
  benches do not.
- The model misses the transistors at attenuator code 5 by 0.21 dB and follows the LNA's gain
  only for the low-gain IIP3.
- Well junctions of the schematic blocks are linear capacitors estimated from the kit's diode
  models, and LNA2's level shifters keep estimated wire loads.
- ``.ci/run`` takes longer than the 30 minutes aimed at.

Crossings
---------

.. include:: crossings.rst
   :start-line: 3
