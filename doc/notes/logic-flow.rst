Standard-cell flow of the calibration logic
==========================================

bluvane_cal goes through the stock OpenROAD flow scripts on sky130hd with ``flow/run.sh``,
which takes a work folder and writes nothing into the flow's own tree. ``make flow`` runs it in
build/flow and prints the figures, and the ``flow`` bench runs it under ``$SIGNOFF_DIR`` with
two threads. Every figure below is from ``signoff sim signoff/bluvane.toml flow --corner tt`` on
this tree, which ran in 182 s.

Steps
-----

- Synthesis in Yosys, reading both RTL files with read_slang (``SYNTH_HDL_FRONTEND = slang``).
- Floorplan on a 100 x 100 um die with an 80 x 80 um core, tap cells and the platform's grid.
- Global placement, pin placement, resizing and detailed placement at a density of 0.5.
- Clock tree, then setup and hold repair in ``flow/post_cts.tcl``. The stock repair inside the
  clock tree step is skipped, because the port budgets count from the mean clock arrival at
  the registers and the SDC must be read again once the tree is built.
- Global and detailed routing with antenna repair, fill, the final report and the GDS.
- The platform's KLayout DRC on the final GDS.
- One OpenROAD session for each corner on the routed database: parasitics extracted with the
  kit's calibre RC rules, the committed SDC, that corner's Liberty alone and the 5 % derate.

Corners
-------

The flow repairs at two corners at once (``CORNERS = slow fast``), with a hold margin of
0.1 ns and a setup margin of 0.2 ns. The corners are the ones signoff takes for sky130hd:

========  ===============================  ==============================
Corner    Liberty                          RC rules
========  ===============================  ==============================
slow      sky130_fd_sc_hd__ss_100C_1v60    rules.openrcx.sky130A.max.calibre
fast      sky130_fd_sc_hd__ff_n40C_1v95    rules.openrcx.sky130A.min.calibre
========  ===============================  ==============================

Synthesis maps to the platform's typical Liberty (tt_025C_1v80), as the stock flow does.

Constraints
-----------

``flow/bluvane_cal.sdc`` holds the 25 ns bench clock on ``clk`` and the budgets below. Port
delays count from the mean clock arrival at the registers, set through signoff's
``at_mean_arrival``.

==========================  ==========================================
Item                        Value
==========================  ==========================================
Clock period                25 ns
Clock uncertainty           0.05 ns hold, 0.2 ns setup
Derate                      0.95 early, 1.05 late, cells and nets
Input delay                 0.1 ns min, 5 ns max
Output delay                0 ns min, 5 ns max
Input drive                 sky130_fd_sc_hd__buf_4
Output load                 10 fF
==========================  ==========================================

Results
-------

==========================  ==========================================
Figure                      Value
==========================  ==========================================
Violations                  0
Setup slack, slow           13.246 ns (mode_req to segl[3])
Hold slack, slow            0.374 ns (start to start_sync[0])
Setup slack, fast           14.249 ns (mode_req to segl[3])
Hold slack, fast            0.156 ns (start to start_sync[0])
Cells                       266, of which 77 are tap cells
Cell area                   2047 um2 (33 % of the core)
==========================  ==========================================

The violation count adds the detailed router's DRC markers, the KLayout DRC markers, the
antenna net and pin violations from ``check_antennas`` on the final database, the slew,
capacitance and fanout violations at each corner and those of the flow's final report, and
the flow's error count. A driver without parasitics fails the bench, except the clock tree's
dummy loads, whose outputs are open.

The cells are 30 flip-flops, 103 multi-input gates, 7 inverters, 8 clock-tree cells (5
buffers and 3 dummy loads), 41 buffers (36 at the ports, 4 from repair during placement and 1
for hold) and the tap cells. The router
needed four iterations to reach zero markers (74, 49, 25, 0).

The worst setup path is the pass-through from mode_req to the low-gain string word, which
has the input and the output budget on one path. Hold is set by the margin of 0.1 ns on
top of the 0.05 ns uncertainty. The reset's release is timed as recovery against ``clk``
(17.6 ns slack at slow), which holds as long as the reset is released in step with that clock.

Run time
--------

The flow's own steps took 124 s with two threads, most of it in pin access during global
routing (27 s) and in detailed routing (61 s). The KLayout DRC took 11 s, and the two timing
sessions a few seconds each. An earlier run of ``flow/run.sh`` with one thread and without
the DRC took 232 s on the loaded machine.

Left out
--------

- The flow's ``make lvs`` fails as installed, so the script stops at ``finish`` and ``drc``.
- The flow's equivalence check after timing repair is off, as it is by default.
- The KLayout deck asks for four threads. The script runs it from a copy in the work folder
  with the thread count of the run.
