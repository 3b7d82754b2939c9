# bluvane

bluvane is the variable-gain RF input of a broadcast tuner, 170 to 860 MHz, on SKY130 with a
3.3 V rail and thin-oxide devices only. A differential two-stage LNA of stacked inverters
(2xVDD: each inverter spans half the rail, so no device sees more than VDD/2 in steady state)
drives a five-stage C-2C attenuator (0 to -30 dB in 6 dB steps). A 4-bit trim in the second
stage is set by an on-chip binary search against a reference tone, so that the gain at 600 MHz
is 20 dB at every corner.

```
 INP/INN ──► LNA1 ──► LNA2 ──► ATTEN ──► OUTP/OUTN ──► load (200 fF MIM + 8 kohm res_high_po)
 (75 ohm, 1 pF   ▲      ▲ ▲ ▲       ▲                   │
  per side)      │  MODE,SEG,SEGL   ATT[5:0]             ▼
            BIAS ladder  13 level    6 level         ENVDET(out) ─┐
            VQ1 VMID VQ3 shifters    shifters        ENVDET(ref) ─┴► COMP ─► CMPOUT
                                                       ▲ REFP/REFN       ▲ CMPCLK
         bluvane_cal (SystemVerilog) ── SEG, SEGL, CMPCLK, DONE ◄── CLK 40 MHz
 LNAREF (I_ref on VDDD) ──► LNAREG ──► VTOP, VBOT: the rails of LNA1's and LNA2's stacks
```

Gain is the differential voltage at the load over that at the input pins.

## Results

Every figure is from the schematic, with the attenuator simulated from its capacitance
extraction, and comes from the `.ci/run` of this tree on a clean clone with an empty HOME (33
minutes on 8 cores, ending `SIGNOFF OPEN` for bluvane.toml, `SIGNOFF PASS` for
bluvane_atten.toml and `193 passed, 0 failed`), unless the row names another run. The model's
row compares the model with the schematic. The worst corner is given first. A row marked
*pending* stands in signoff/pending with its reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| Calibrated gain at 600 MHz (cal_gain) | 19 to 21 dB | 19.41 dB at slow_cold (20.54 at tt, 20.45 at fast_hot) | met |
| Calibrated gain at the ends of the input match (project rows) | 19 to 21 dB | 19.50 dB with ss at 105 C, 3.15 V; 20.67 and 20.61 dB with ff at -40 C, 3.45 and 3.15 V | met |
| Calibrated gain under mismatch, 8 samples at tt | 19 to 21 dB | 20.52 to 20.91 dB | met |
| Calibration time | at most 48 cycles | 46.5 cycles | met |
| Gain before trim, trim 8 in transient (reported) | none | 19.00 (fast_hot) to 21.35 dB (tt) | stretch |
| Noise figure at 600 MHz, maximum gain, worst of the judged codes | at most 5.5 dB | 5.19 dB at fast_hot (4.53 at tt, 3.97 at slow_cold) | met |
| Noise figure, worst from 170 to 860 MHz (reported) | none | 5.43 dB at fast_hot (4.73 at tt, 4.31 at slow_cold) | report |
| S11, 170 to 860 MHz | at most -8 dB | -12.73 dB at fast_hot (-13.14 at tt, -12.84 at slow_cold) | met |
| IIP3, maximum gain, worst of the judged codes | at least -10 dBm | -9.42 dBm at fast_hot, -6.37 at slow_cold, -4.92 at tt | met |
| NF and IIP3 at 105 C, 3.15 V (project rows) | at most 5.5 dB, at least -10 dBm | NF 5.35 dB with ff, 5.49 dB with tt, **5.77 dB** with ss; IIP3 **-10.56 dBm** with ff | pending |
| IIP3 in low-gain mode (stretch) | at least 0 dBm | -1.49 dBm at slow_cold (4.43 at tt, 1.58 at fast_hot) | stretch, missed |
| Attenuator steps 1 to 5 (extracted) | 6.0 +- 0.5 dB | 5.87 (step 1, slow_cold) to 6.16 dB (step 5, fast_hot) | met |
| Stress, 1 us ramps | at most 1.89 V | 1.873 V at slow_cold (the attenuator's FOOT leaker of its sixth shifter, VDDD ramp), 1.867 at fast_hot, 1.845 at tt | met |
| Stress, 100 us ramps | at most 1.89 V | 1.850 V at fast_hot (1.800 at tt, 1.754 at slow_cold) | met |
| Stress at 0 dBm | at most 1.89 V | 1.887 V at fast_hot (LNA2's xfln.xs5 at 170 MHz, trim 0, code 5), 1.810 at tt, 1.759 at slow_cold | met |
| Supply power at tt | at most 30 mW | 24.0 mW | met |
| Phase margin, LNA1 / LNA2 | at least 45 deg | 64.4 / 68.5 deg (LNA1 at tt, LNA2 at slow_cold; 64.6 / 68.5 at slow_cold, 64.4 / 74.8 at tt, 72.9 / 91.1 at fast_hot) | met |
| Phase margin of the current reference's loops (project rows) | at least 45 deg | 58.8 deg with ff devices at -40 C, 3.45 V (the flipped follower; 61.3 with tt and 63.8 with ss there; 61.7 at fast_hot, 62.8 at tt, 63.8 at slow_cold) | met |
| Phase margin of the rails' regulators (project rows) | at least 45 deg | 73.6 deg with ff devices at -40 C (73.6 with tt at -40 C, 93.3 at tt; no unity-gain crossing at slow_cold and fast_hot) | met |
| Start-up after a 1 us ramp, 5 % windows | at most 5 us | 0.022 us at slow_cold (0.007 to 0.022) | met |
| Reset test of bluvane_cal | 0 unknown outputs | 0 | met |
| Gain droop, 470 to 750 MHz (stretch) | at most 1 dB | 0.43 dB at fast_hot (0.30 to 0.43) | stretch, met |
| LNA1 at 0 dBm (project row) | at most 1.85 V | 1.759 V at slow_cold (1.703 at tt, 1.671 at fast_hot) | met |
| Stress while calibrating (project row) | at most 1.89 V | 1.861 V at fast_hot (1.777 at slow_cold, 1.810 at tt) | met |
| Trim range above and below 20 dB (project rows) | at least 1.0 dB | 1.81 dB up at fast_hot; 2.23 dB down at tt | met |
| Trim steps (project rows) | 0.5 +- 0.1 dB, monotonic | monotonic; largest step error 0.176 dB at fast_hot (0.120 at tt, 0.146 at slow_cold) | pending |
| Low-gain drop and steps (project rows) | 8 to 12 dB, monotonic | 8.44 to 11.11 dB, smallest low-gain step 0.29 dB | met |
| Detector chain offset, 30 samples at tt (project row) | at most 0.35 dB, 3 sigma | 0.293 dB | met |
| Chain balance and detector rows (project rows) | see signoff/bluvane.toml | balance -0.013 to 0.020 dB, slope 16.4 to 17.4 mV/dB, settling 131 to 171 ns | met |
| Comparator rows (project rows) | see signoff/bluvane.toml | 0 errors, offset 0.056 mV, stress 1.861 V, 25.2 mV above VDDD and 21.4 mV below VSS at slow_cold | met |
| Level shifters after supply ramps (project row) | 0 state errors | 0 | met |
| Attenuator alone, step 5 (signoff/bluvane_atten.toml) | 5.7 to 6.3 dB | 6.10 dB at tt and slow_cold, 6.13 at fast_hot; DRC clean, LVS matched, layout fault caught | met |
| Model against transistors, gain at 600 MHz over 16 trim codes in both modes (model_gain) | at most 0.5 dB | 0.189 dB at slow_cold (0.129 at tt, 0.114 at fast_hot) | met |
| Logic bench around the model, failures and longest calibration (no corner) | 0 failures, at most 48 cycles | 0 failures, 46 cycles | met |
| Standard-cell flow of bluvane_cal on sky130hd (no corner) | 0 violations, no negative slack | 0 violations; setup 13.25 / 14.25 ns, hold 0.374 / 0.156 ns at the slow / fast corner, 5 % derate | met |

The rows above come from the clean-clone `.ci/run` of the tree with the reference's
compensation capacitors; the pilot table, the stress table and the plots still carry the
figures of earlier trees.

The calibrated gain stays within 20 +- 1 dB for pilots from 10 to 160 mV at tt and from 20 to
80 mV at slow_cold and fast_hot, and moves out of it (21.29 dB) with a reference 1 dB above its
nominal ratio (cal bench runs outside CI on this tree, in the datasheet). The crossings of the
specification's ranges are in doc/crossings.rst.

The plots in doc/plots were drawn by `make plots` (tools/plots.py) from the run folders of the
`.ci/run` above and by layout/plot_layout.py from the attenuator's GDS; doc/stress_table.rst,
the worst device of each block, was written by `make stress-table` from the same run.

## Blocks

| Block | File | Function |
|---|---|---|
| bluvane_lna1 | spice/bluvane_lna1.spice | Stacked self-biased inverters per side between VTOP and VBOT, res_high_po feedback, double capacitive cross-coupling; RF input at the stack midpoint, held at VMID through 24 kohm; output clamps on the VMID side of each output, set by replica diodes on VMID |
| bluvane_lna2 | spice/bluvane_lna2.spice | Second stacked pair on VTOP and VBOT, DC-coupled, with a 10 kohm DC path across each inverter; AC-coupled feedback networks held at their quarter points, a high-gain string on SEG and a cut low-gain string on SEGL, every switch with an RF-floating gate of about 30 ns |
| bluvane_atten | spice/bluvane_atten.spice, layout/bluvane_atten.tcl | Drawn and extracted: two Cx units per side into node 0, five-stage C-2C ladder of MIM units in a common-centroid array with dummies, one-hot tap switches with 28 ns bootstrapped gates (tap 0 switched on 0.2 V below VQ3), shielded output bus, six level shifters |
| bluvane_lvlshift | spice/bluvane_lvlshift.spice | 0/VDDD logic to VQ1/VQ3, cascodes gated from VMID, a leaker on each leg's FOOT node while the leg is off |
| bluvane_bias | spice/bluvane_bias.spice | Four equal res_high_po segments, each shunted by 2 pF |
| bluvane_lnaref | spice/bluvane_lnaref.spice | Current reference on VDDD: I_ref = Ip^2 / I0 from a weak-inversion translinear loop, with Ip PTAT and I0 mostly CTAT, so I_ref rises about as T squared (10 uA at 27 C) |
| bluvane_lnareg | spice/bluvane_lnareg.spice | The LNA core's rails VTOP and VBOT: a replica of the first stage's upper inverter held at VDD/2 by the PMOS pass caps the core at 630 I_ref; a second loop holds the rails' centre at VDD/2 through the NMOS pass; both passes fully on wherever the core runs under the cap |
| bluvane_envdet | spice/bluvane_envdet.spice | RF gain cell (degenerated NMOS pair, gain about 2.2) ahead of a full-wave detector of two NMOS diodes with a nearly constant-current bleed; `output_detector=1` makes its divider 0.20 dB weaker |
| bluvane_comp | spice/bluvane_comp.spice | StrongARM latch and NAND SR latch |
| bluvane_top | xschem/bluvane_top.sch | The blocks above and thirteen level shifters for MODE, SEG and SEGL, one symbol each, netlisted by make |
| bluvane_cal | rtl/bluvane_cal.sv | Binary search of the 4-bit trim, MSB first, 46 cycles of 40 MHz; the high-gain and low-gain tables are in rtl/bluvane_trim_pkg.sv |
| bluvane_model | model/bluvane_model.sv | Real-number model of the gain from the pins to the load against segment words, mode, attenuator code and frequency, with the corner's NF and IIP3; its parameters come from the model bench (doc/model.rst) |
| flow | flow/run.sh | bluvane_cal through the stock OpenROAD flow on sky130hd and its timing at the slow and fast corners (doc/notes/logic-flow.rst) |

Every MOS device is thin oxide (nfet_01v8, pfet_01v8 and their LVT variants); `make` fails if a
thick-oxide device name appears in spice/ or xschem/.

## Using the repository

The project needs the `signoff` command (installed on the project's machines), ngspice 45,
xschem, Magic, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, and the SKY130 PDK in `$PDK_ROOT`; `make plots` also needs matplotlib.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test`
prints.

| Command | What it does |
|---|---|
| `make` | builds the top netlist, the logic and its trim tables, the co-simulated logic, and the attenuator's GDS from layout/bluvane_atten.tcl; it also redraws doc/plots/atten_layout.png from that GDS (layout/plot_layout.py) |
| `make cal` | builds everything, then runs the whole circuit calibrating itself at typical and prints the calibrated gain |
| `make test` | builds everything from source, runs the measurement tests, the logic tests and `signoff run` on each configuration in signoff/ (bluvane.toml and bluvane_atten.toml), prints signoff/pending, and ends with `N passed, N failed` |
| `make crossings` | runs the blocks' short benches at six crossings of the specification's ranges and the cal bench at the seven crossings of supply and temperature that no row covers (signoff/crossings/bluvane_crossings.toml), outside CI; doc/crossings.rst records them |
| `make plots` | redraws the gain, trim, NF, S11 and calibration PNG files in doc/plots from the run folders of the last `signoff run` |
| `make stress-table` | writes doc/stress_table.rst, the worst device of each block, from the logs of the last `signoff run` |
| `make flow` | takes bluvane_cal through the standard-cell flow in build/flow |
| `make model-params` | runs the model bench at tt and writes model/params_tt.txt, the parameters the logic bench uses |
| `make model-sweep`, `make model-calibration` | the model's gain against code, mode, trim and frequency, and 1000 calibrations against drawn detector-chain offsets (doc/model.rst) |

`.ci/run` installs what the build needs and calls `make test`. On a clean clone with an empty
HOME and 8 cores it took 33 minutes of wall time (39 minutes in the run before, whose figures
differ only in the trim and model rows; CPU time was not taken), which is over the 30 minutes
aimed at (doc/notes/ci-run-time.rst).

## Benches

The decks and command benches are in bench/, registered in signoff/bluvane.toml; the locked
limits are in signoff/bluvane.limits.toml, an equal copy of the project's lock. The source is a
floating differential generator with 37.5 ohm and 1 pF per side; the load is 200 fF MIM per side
and 8 kohm res_high_po across the output. Digital inputs reach the circuit through
sky130_fd_sc_hd__buf_2 cells on VDDD; in the cal bench they come from bluvane_cal in ngspice's
d_cosim with Icarus. Measurements are in tools/, each with tests in tests/ that run ngspice on
circuits of known answer. Every bench that includes the attenuator simulates its capacitance
extraction (signoff/bluvane.toml gives the cell its layout); the other blocks are schematics.
signoff/bluvane_atten.toml checks the drawn attenuator alone: DRC, LVS, extraction and its step
5 driven through LNA2's output impedance (layout/atten_block.sp).

Notes on the benches that differ from a textbook setup:

- nf, iip3 and overload judge the calibrated trim code and both its neighbours, because offsets
  can move the real calibration one code either way, and keep the worst.
- nf also reports the worst noise figure from 170 to 860 MHz (nf_band, no limit).
- iip3 fits three tone levels (-30, -34 and -38 dBm available each in high-gain mode, 10 dB more
  in low-gain mode). The tones rise under a 10 ns raised-cosine envelope, because an abrupt
  start rings LNA2's AC-coupled feedback networks, and the spectrum is read from 40 to 60 ns
  (doc/notes/iip3-window.rst).
- overload starts its 0 dBm tone abruptly and runs each state (170, 600 and 860 MHz) in one
  ngspice process, paused at 16, 32, 64 and 128 periods. A state ends once the last period's
  peak stress is within 1 mV of the one before and no block's own peak still grows by 1 mV a
  period at a rate that would reach the worst figure within another 128 periods; a state still
  moving at 128 periods fails (doc/notes/overload-bench-cost.rst).
- The whole circuit's gain in AC (trim and model benches, and the AC copy of the calibration that
  nf, iip3 and overload use to find the calibrated code) runs with a 1 Tohm shunt on every
  node: without it the gain moved by up to 0.15 dB between solvers and with netlist changes far
  from the signal path, while the operating point did not move.
- stability solves the first state's operating point once and gives every AC run its node
  voltages as nodesets; solved from scratch, each AC run took true gmin stepping at slow_cold
  and fast_hot. overload lets Newton run 400 iterations before gmin stepping.
- rails measures the loop gain of the two regulators of bluvane_lnareg by Tian's method at one
  probe each, at the gates of the PMOS and NMOS pass devices, in the whole circuit, at every corner and
  at -40 C, where the current cap binds.
- reference measures the loop gain of bluvane_lnaref's two loops by Tian's method at one probe
  each, at the gates of MC3 (the CTAT loop) and MX4 (the flipped follower around MT3), in the whole
  circuit, at every corner and with each kind of device at -40 C and 3.45 V.
- startup ramps VDD and VDDD together in 1 us, so that bluvane_lnaref starts with the rest.
- The whole-circuit transients use the KLU solver, which ngspice refuses for noise analysis, so
  nf keeps the default solver.
- The cal bench drives REFP and REFN from their own 600 MHz sources through 50 ohm a side, at ten
  times the pilot's matched pin amplitude; nothing senses the pins.
- Well junctions of the schematic blocks are linear capacitors (`CJ`) estimated from the kit's
  diode models, because those models stop the transient (doc/notes/well-junction-models.rst).
- model runs the block decks that give the model its parameters at the corner, the transistors'
  AC gain over 16 trim codes in both modes and the model in Icarus, and prints the largest gap.
- logic (no corner) closes bluvane_cal's loop through the model at tt in Icarus
  (tb/bluvane_cal_model_tb.sv): the untrimmed gain swept in 0.05 dB steps, back-to-back starts,
  starts while busy, starts from low-gain mode and tap 3, resets in a search and the low-gain
  table (doc/notes/logic-model-bench.rst).
- flow (no corner) runs flow/run.sh and times the routed logic with one corner's Liberty loaded
  at a time; the flow's own LVS is left out because it fails as installed.
- Planted slips, each a patch applied to a copy: tests/faults/lna1_cross_coupling_own_side.patch
  must make trim_range_up fail at every corner, tests/faults/lna2_segment5_length.patch
  model_gain, tests/faults/cal_clears_next_bit.patch the logic bench, and the layout slip
  tests/faults/atten_node0_over_bus.patch the attenuator's block_step5.

Design notes, one per problem met, are in doc/notes; the reviews of the plan and of the first
circuit are doc/design_review.rst; the crossings are doc/crossings.rst; the datasheet is
doc/datasheet.rst.
