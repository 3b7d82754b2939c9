Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan, and were asked to break it with worked cases. A second review of the plan added two cases
(R2-1, R2-2). The table gives each failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Rows marked *open* stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An ON switch already holds VDD/2 from gate to channel, so RF on its channel adds to it:
       at 0 dBm the attenuator's node 0 swings about 0.3 V and LNA2's feedback switches more.
       A slow ladder bias lags VQ1 on a fast ramp.
     - serious
     - Every switch that carries RF has a floating gate: 50 kohm res_high_po from its level
       shifter and a 7 x 7 um MIM to its channel, about 6 ns. Ladder nodes are biased through
       100 kohm, so R_b(2C + C_load) is about 86 ns.
     - overload bench (every state, every corner); ramp bench at attenuator code 5. Both still
       exceed 1.89 V on LNA2's switches (*open*, see the datasheet's stress table).
   * - DR2
     - A search that clears a bit whenever the output is larger ends up to one step low; with
       offsets the result can leave the 1 dB window.
     - serious
     - The output detector's input divider is weaker than the reference detector's
       (``output_detector=1``, by 0.10 dB), so the result lies within half a step under the
       threshold.
     - directed logic test with the untrimmed gain swept in 0.05 dB steps; cal bench at every
       corner and under mismatch; tools/trimsearch.py compares the two detectors' drive in AC.
   * - DR3
     - Gain grows at best linearly with feedback resistance, so binary segments give steps from
       0.76 down to 0.34 dB and an uneven range.
     - serious
     - The 4-bit code maps through a 16-entry table in the RTL onto six segments, picked from an
       AC sweep of all 64 segment words at typical.
     - trim bench at every corner: largest step error, smallest step, monotonicity, range.
   * - DR4
     - Tap switches with p-wells on their ladder nodes couple the output to larger nodes through
       their junctions; step 5 falls to 5.49 dB.
     - serious
     - Tap p-wells on the decoupled VQ1, 4 um switches, shielded output bus.
     - atten bench at every corner (step 5 is the smallest step; schematic until the layout is
       extracted).
   * - DR5
     - The plan's attenuator-and-load loss did not follow from the ladder, and the shortfall moved
       gain and IIP3 into LNA2.
     - moderate
     - Node 0 has no shunt unit; the budget carries the real loss.
     - atten bench prints the code-0 transfer; gain_before_trim at typical.
   * - DR6
     - A resistive bleed fast enough for a 2 dB step leaves millivolts of ripple, and CMPCLK, at a
       subharmonic of the pilot, samples the same ripple phase every time.
     - moderate
     - The bleed is a 700 kohm res_high_po with 1.2 to 1.4 V across it, so its current is nearly
       constant over the ripple; the hold node droops about 1 mV a period and the output filter
       leaves 0.01 mV. A mirrored bleed was tried first and matched worse.
     - envdet bench (ripple, settling of +-2 dB steps, pair offset under mismatch); cal bench at
       typical with the reference phase at 0, 45 and 90 degrees (run with the first detector).
   * - DR7
     - With trim 8 as the reset code the range is +3.5/-4.0 dB, not +-3.75 dB.
     - moderate
     - The untrimmed gain must lie within 17.0 to 23.5 dB at every corner and sample.
     - trim bench prints the range above and below code 8; cal bench at slow_cold.
   * - DR8
     - A StrongARM's reset edge couples tens of millivolts above its rail, and only the cal bench
       clocks the comparator.
     - moderate
     - VDDD held to 3 %. The first comparator overshot VDDD by 80 to 130 mV; its latch and
       buffer edges were slowed and its clock input filtered.
     - cal bench stress figure (project row): 1.885 V at fast_hot after the comparator's
       internal edges were slowed.
   * - DR9
     - With the ramp bench holding VDDD on, VDD never rose with VDDD at 0; a cascode gated from
       VDDD would then see 2.6 V.
     - moderate
     - Level-shifter cascodes are gated from VMID; the ramp bench runs every supply order.
     - ramp bench, worst of the sequences, every corner.
   * - DR10
     - Trim loaded 8 only at reset, so a second start from another code could end 1.5 dB low.
     - moderate
     - Every accepted start loads 8; start is ignored while busy.
     - directed logic test (back-to-back starts, start while busy).
   * - R2-1
     - With the trim segments in series in low-gain mode, the 10 dB drop and the low-gain steps
       depend on the code.
     - moderate
     - A separate low-gain string, 0.35 of the high-gain string with its own segments on the
       same bits, joins in parallel through the mode switch. The drop still varies with the code
       because gain is not linear in resistance (*open*).
     - trim bench prints the low-gain drop and steps over all 16 codes at every corner.
   * - R2-2
     - A calibration started in low-gain mode or with attenuation ends at trim 15 and reports
       done.
     - moderate
     - bluvane_cal forces high-gain mode and tap 0 while busy and passes the user's requests
       through otherwise.
     - directed logic test (start at tap 3 in low-gain mode).
   * - F1
     - LNA2 DC-coupled to a first stage of other channel lengths: a 40 mV gap between the stages'
       trip points moves LNA2's outputs by 0.4 V.
     - serious
     - Each LNA2 inverter is a scaled copy of the first stage's inverter in the same half.
     - 8-word AC bench at every corner prints the stage outputs (see the note on LNA2's DC
       coupling).
   * - F2
     - A co-simulated logic reset with ``reset`` after an AC run hung ngspice in two of nine
       parallel cal runs.
     - serious
     - The cal bench has no AC run; its reference is ten times the pin voltage through a delay
       line.
     - cal bench at every corner and sample.

Review of the first circuit
---------------------------

The first circuit was reviewed as netlists and waveforms, and the faults below were found with
their failing cases. Figures are from the schematic, with the attenuator extracted from its
layout, and each names the bench that gives it; rows marked *open* stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - LNA1's stack midpoint is the pin, so its devices see VDD/2 plus the pin excursion; at
       0 dBm and fast_hot MP1P reached 1.892 V.
     - serious
     - LNA1's outputs are clamped on their VMID side by source followers from the rails, whose
       onsets copy a replica diode on VMID, each replica 12 kohm inside VMID so the clamps start
       0.16 to 0.23 V earlier. The worst LNA1 device at 0 dBm falls to 1.67 V at fast_hot and
       1.68 V at tt (overload bench). S11 moves by 0.19 to 0.31 dB (more than the 0.1 dB
       aimed at, with over 3.6 dB left to the limit). At ss, -40 C and 3.45 V MCLN reaches
       1.843 V (doc/crossings.rst).
     - overload bench, project row lna1_stress_0dbm at every corner; crossings table (ss,
       -40 C, 3.45 V); s11 and nf benches.
   * - FC2
     - In high-gain mode the low-gain string hung off LNA2's output behind its open mode
       switch; its OFF switches rectified and xsl0 reached 2.10 V at 0 dBm.
     - serious
     - The low-gain string has its own six gate lines (SEGL), held at one word in high-gain
       mode, cut switches at both ends with their coupling capacitors on the stage side, and a
       resistive DC path for every node.
     - overload bench in every state; cal bench stress row.
   * - FC3
     - LNA2's switch channels sat wherever the outputs sat: an ON low-gain switch had |Vgs|
       1.877 V at the pilot at fast_hot, and a trim switch reached 1.938 V on the 1 us
       ramp-down at slow_cold.
     - serious
     - Each feedback network is AC-coupled at both ends, and its ends sit on their quarter
       point (VQ3 or VQ1) through res_high_po. The ramp bench runs high gain at trims 0, 8 and
       15 and low gain.
     - ramp bench at every corner.
   * - FC4
     - The cal bench built the reference from an ideal sense of the pins, so the match error
       never reached the calibration.
     - serious
     - REFP and REFN come from their own 600 MHz sources through 50 ohm a side, at ten times
       the pilot's matched pin amplitude, with the phase a parameter. The match error is not
       one-sided as the plan assumed (doc/notes/calibration-reference.rst). The output
       detector's skew is 0.10 dB, and the calibrated gain at tt is the same at 0 and 90
       degrees of reference phase.
     - cal bench at every corner and under mismatch; reference phase at 0, 45 and 90 degrees
       (doc/notes/calibration-reference.rst).
   * - FC5
     - The untrimmed gain was read across the reset release.
     - moderate
     - Start comes at 300 ns and the untrimmed gain is read over the 30 periods just before
       the first comparator clock; the calibrated gain is read 150 to 200 ns after done, once
       the last trim change has settled. At slow_cold the gain before trim is 20.40 dB against
       20.66 dB in AC, 0.26 dB apart, because the settled transient gain lies about 0.2 dB
       under AC there at the pilot level (*open*, doc/notes/calibration-settling.rst).
     - cal bench, gain_before_trim against the trim bench's gain at trim 8.
   * - FC6
     - The untrimmed gain spent the trim range on one side (17.9 dB at fast_hot, 20.1 dB at
       tt).
     - serious
     - LNA2's inverters are 0.8 copies of the first stage's instead of 0.65, so the gain at
       trim 8 lies inside 17.75 to 23.25 dB at every corner (18.44 dB at fast_hot, 20.98 dB at
       tt, trim bench); project rows trim_range_up and trim_range_down at 1.0 dB. At ff, 105 C
       and 3.15 V the range up is 0.44 dB (*open*, doc/crossings.rst).
     - trim bench at every corner and at the crossings.
   * - FC7
     - The detector difference moved 6.5 mV per dB, so the diode pair's offset alone was
       0.5 dB at 3 sigma.
     - serious
     - Identical RF gain cells (NMOS pairs with resistor loads, gain about 2.2) sit ahead of
       both detectors.
     - offset bench, project row chain_offset (3 sigma of 30 fixed-seed samples, at most
       0.35 dB); envdet bench, project row detector_slope.
   * - FC8
     - comp_errors, comp_offset_mv, compare_errors and ramp_state_errors gated nothing.
     - moderate
     - Project rows on each, printed as numbers.
     - comp, envdet and lvlshift benches at every corner.
   * - FC9
     - The cal bench's trapezoidal integration rang on the comparator's stack nodes.
     - moderate
     - Gear integration in the cal bench.
     - cal_stress at every corner.
   * - FC10
     - nf, iip3 and overload judged one calibrated code taken from an AC copy of the search.
     - moderate
     - Each judges the calibrated code and both neighbours and keeps the worst. The code
       comes from an AC copy of the comparison itself (both detectors' drive at 600 MHz with
       the reference tone on REFP and REFN), which gives codes 7, 5 and 13 against the cal
       bench's 7, 6 and 13 at tt, slow_cold and fast_hot.
     - nf, iip3 and overload benches; tests of the neighbour rule.
   * - FC11
     - The overload peak was still rising after 12 periods, and 860 MHz was not run.
     - moderate
     - Each state runs until the last period's peak stress is within 1 mV of the one before
       and no block's own peak still grows by 1 mV a period toward the worst figure (up to
       128 periods), and fails while either still moves; 860 MHz is added. The block rule
       keeps a block charging under the steady VDDD of the shifters from being missed.
     - overload bench; tests of the period-peak rule.
   * - FC12
     - With one segment word for both strings the low-gain drop ran from 6.0 to 13.0 dB.
     - serious
     - A second 16-entry table in the RTL drives SEGL.
     - trim bench rows low_gain_drop_min, low_gain_drop_max and low_gain_step_min at every
       corner.
   * - FC13
     - power.sp passed after a failed operating point, and start-up windows of 10 % of VDD
       passed a stage 0.3 V off.
     - moderate
     - The power bench fails on a failed operating point; every start-up window is 5 % of VDD.
     - power and startup benches.
   * - FC14
     - The IIP3 fit rested on two levels and checked the floor on the larger product.
     - moderate
     - Three levels 4 dB apart, the floor checked on the product that is followed, and tones
       that rise under a 10 ns envelope. The window starts at 40 ns, where the start's tail
       has left the floor 24 dB or more under every followed product
       (doc/notes/iip3-window.rst).
     - iip3 bench; tests of the three-level fit and the followed product's floor.
   * - FC15
     - A bootstrapped gate with a 5 ns time constant lagged its channel by 18 % at 170 MHz.
     - moderate
     - Every bootstrapped gate has a time constant of 25 ns or more (about 30 ns in LNA2,
       28 ns at the attenuator's taps), settling within the 9-cycle wait.
     - overload bench at 170 MHz; doc/notes/atten-bootstrap.rst.
   * - FC16
     - At ff and -40 C the comparator's reset edge pushed a buffer output 53 mV below ground.
     - serious
     - The first buffer's outputs each carry a 2 x 2 um MIM, so the latch's reset edge no
       longer steps them past the rails. At ff and -40 C the comparator's worst device is at
       1.866 V and its lowest node 10.4 mV below VSS (comp bench). A 3 x 3 um MIM on each of
       DP and DN and a 120 kohm clock filter keep them within 25.3 mV of VDDD at slow_cold
       and 30.8 mV at the low-RC cold crossing, against the project row's 40 mV.
     - comp bench rows comp_stress, comp_above_vddd and comp_below_vss at every corner and at
       the crossings.
   * - FC17
     - Calibrated gain followed the input match: 21.17 dB at ff, -40 C, 3.45 V.
     - serious
     - bluvane_lnareg caps the core current at 630 I_ref, I_ref rising as T squared
       (doc/notes/first-stage-current-cap.rst).
     - cal rows at both match ends; rails bench.
   * - FC18
     - NF up to 6.02 dB, IIP3 -10.88 dBm at 105 C, 3.15 V.
     - serious
     - Cross-coupling 4.6 pF, self-bias 8 kohm, skew 0.10 dB; ss NF and ff IIP3 open
       (doc/notes/hot-low-supply-noise.rst).
     - nf, iip3 rows at 105 C, 3.15 V.
   * - FC19
     - The reference's CTAT loop had 1 to 6 deg of margin, -6 deg cold, and oscillated.
     - serious
     - 2 pF MIM on CD and XD: worst 75.8 and 58.8 deg over the crossings
       (doc/notes/reference-loops.rst).
     - reference bench rows.
