Real-number model
=================

bluvane_model (model/bluvane_model.sv) gives the gain from the pins to the load for any segment
word, low-gain word, gain mode, attenuator code and frequency, together with the noise figure and
IIP3 of its corner. It is plain SystemVerilog with real arithmetic (Icarus 13, ``-g2012``) and
drives the self-checking bench of bluvane_cal. Every figure below comes from the schematic with
the attenuator extracted, as the benches simulate it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``seg[5:0]``
     - in
     - LNA2 high-gain segment word (bluvane_cal's ``seg``), bit set shorts its segment
   * - ``segl[5:0]``
     - in
     - low-gain string word (bluvane_cal's ``segl``)
   * - ``mode``
     - in
     - 1 for high gain; 0 joins the low-gain string through its cut switches
   * - ``att[5:0]``
     - in
     - one-hot attenuator code, ``att[0]`` is code 0
   * - ``freq_hz``
     - in (real)
     - frequency; 1 MHz to 10 GHz accepted, compared with the transistors from 170 to 860 MHz at tt
   * - ``gain_db``
     - out (real)
     - differential load voltage over pin voltage
   * - ``nf_db``
     - out (real)
     - noise figure of the corner at the calibrated code
   * - ``iip3_dbm``
     - out (real)
     - input intercept, the corner's figure moved by the LNA's gain

The outputs follow every change of the inputs in zero time. While any input bit is unknown (as
before the logic leaves reset) or ``freq_hz`` is still 0, the outputs keep their last values. A
frequency outside 1 MHz to 10 GHz stops the simulation. An attenuator word that is not
one-hot is reported with ``$error`` and gives -200 dB.

The parameters are read at time 0 from the file named by ``+model_params=PATH``, one
``name value`` line each, ``#`` starting a comment line. A missing file, a missing name or a line
that does not read as a name and one finite number stops the simulation with ``$fatal``.
model/params_tt.txt holds the parameters at tt, written by ``make model-params`` from the model
bench.

Equations
---------

The differential gain equals one side's load voltage over its pin voltage. Each side has an
upper half (m1 on VDD and m2 on the pin in LNA1, m5 and m6 in LNA2) and a lower half (m4, m3, m8
and m7). The halves are solved one at a time and meet at node 0 of the attenuator.

- LNA1 is the reference paper's equation (10) with the terms that the first circuit showed it
  misses. The gate follows the opposite pin by k = jωC_cc' / Y_gg, where C_cc' is the
  cross-coupling capacitor less the pin device's gate capacitance to its own pin, and Y_gg is
  everything on the gate (near 0.86 on the upper halves and 0.77 on the lower ones at tt). The
  pin device's 1/ro2 term is kept, the stage is loaded by LNA2's input, and rf1 with the
  gate-drain capacitances returns the output to the gate.
- LNA2 is equation (14), with the output conductance of both devices, the load of the attenuator
  and the feedback network as a two-port: A2 = -(gm5 + gm6 + y12) / (1/ro5 + 1/ro6 + y11 + Y_L).
- LNA2's input admittance is equation (15) in the same two-port terms, Y_IN2 = y22 + y21 A2,
  which is (1 - A2)/Rfb2 for a plain resistor, with the gate capacitance.
- A device's drain current is y_dg (vg - vs) + y_dd (vd - vs), with y_dg = gm + jω c_dg and
  y_dd = gds + jω c_dd, and its gate current jω c_g (vg - vs) - jω c_gd (vd - vs). Every body is
  on its source.
- The feedback network is a chain of two-ports: a 5 pF coupler at each end, both ends held by
  20 kΩ and loaded by the cut switches' well junctions, and between them the high-gain string
  beside the low-gain string. A segment is its resistor across its switch (on-resistance when its
  bit is set, off capacitance when not), and each string node carries its switch's well
  junction. The low-gain string is cut at both ends by its mode switches, each bridged by its
  150 kΩ island hold, which conduct through their off capacitance in high-gain mode. The
  10 kΩ DC path lies straight across.
- The attenuator's ratios come from its capacitances: Cx per stage output, two series units
  between nodes, the shunt units and the termination, and the extracted capacitance of each
  node, each node pair, each stage output and the bus. Node 0 follows the weighted mean of its
  two stage outputs, and each stage's Cx load uses its own ratio of node 0 to its output. The
  selected tap joins its node to the bus through its on-resistance, and every other node couples
  to the bus through its off tap and the wiring. The bus carries the load (200 fF a side and
  8 kΩ across), the detector's input and the taps' drain junctions.

Frequency enters only through the capacitances, so the poles are those of the named elements:
the cross-coupling against the gate capacitance at LNA1's input, the couplers and string
junctions of LNA2, the gate and drain capacitances, the Cx and ladder units and the bus. The
source network and the pins' own capacitance drop out, because the gain is taken from the pins. Noise figure and IIP3 are the corner's figures at the calibrated trim code in
high-gain mode at 600 MHz, from the nf and iip3 benches' own decks. The noise figure is given for
every state. IIP3 is held constant at the LNA's output, so it falls by each dB of LNA gain above
that of the calibrated state. The attenuator is passive and after the LNA, so it moves neither
figure.

Parameters
----------

Every parameter is simulated at the corner by the model bench, as a conductance, resistance or
capacitance, never as a gain.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
     - Simulation
   * - ``m1_gm`` to ``m8_cgd``
     - gm, gds, c_dg, c_dd, c_g and c_gd of the eight amplifying devices (P side)
     - each device alone at its drawn size and at the bias of the whole circuit's operating
       point, AC on gate and then on drain
   * - ``rf1``, ``rd2``, ``rh2``, ``rhl``, ``rload``, ``rbase_*``, ``rseg_*``
     - LNA1 feedback, LNA2 DC path and holds, island holds, load, string resistors
     - each resistor alone at its drawn size, DC
   * - ``ccc1``, ``cco2``, ``cx``, ``cser``, ``csh``, ``csh5``, ``cterm``, ``cload``
     - cross-coupling, couplers, attenuator units, load
     - each MIM capacitor alone at its drawn size, AC
   * - ``ron_*``, ``coff_*``
     - on-resistance and off capacitance of the six kinds of LNA2 switch
     - each switch alone at its drawn width, channel on the quarter point, AC
   * - ``cj_*``
     - well junction of each kind of switch
     - read from the whole circuit
   * - ``ron_tap``, ``ron_tapn``, ``ctap_couple``, ``ctap_on``, ``ctap_off``
     - tap 0 and taps 1 to 5 on, an off tap's coupling to its node, drain junctions
     - the tap device alone at its gate levels, AC; junctions from the whole circuit
   * - ``cpar*``, ``cbridge*``, ``cnodebus*``, ``cxpar_*``, ``cstage_*``, ``cbus``
     - extracted capacitances of the attenuator, P side
     - read from the extracted netlist
   * - ``det_c``, ``det_g``
     - detector input
     - the output detector alone, AC
   * - ``nf_cal_db``, ``iip3_cal_dbm``, ``cal_seg``, ``hold_segl``, ``balance_gain_db``
     - figures at the calibrated code, its segment word, the hold word, the gain at which the
       detector chain balances
     - nf and iip3 decks, the AC copy of the search

The passives and devices are simulated at the sizes the model names (bench/model.py), not read
from the netlist, so a netlist that departs from its drawn sizes shows up as a gap between the
model and the transistors (the planted fault lna2_segment5_length does this).

Comparison with the transistors
-------------------------------

The model bench (row model_gain) runs the parameter decks above, the transistors' AC gain at
600 MHz over the 16 trim codes in both modes, and the model over the same 32 points, and prints
the largest gap. It also prints the model's noise figure and IIP3 at the calibrated code.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error_db
     - Calibrated code
     - NF (dB)
     - IIP3 (dBm)
     - CPU time
   * - tt
     - 0.122
     - 7
     - 4.67
     - -4.68
     - 2 min 29 s
   * - slow_cold
     - 0.185
     - 5
     - 4.08
     - -5.92
     - 2 min 34 s
   * - fast_hot
     - 0.125
     - 13
     - 5.40
     - -9.14
     - 2 min 35 s

The CPU time is the user time of ``signoff sim`` for this bench at one corner, extraction of the
attenuator included, each run beside one other of the same size on a shared machine. Earlier runs
of nearly the same bench took from 1 min 56 s (tt) to 3 min 33 s (slow_cold, beside two other
runs), so the time moves with the load on the machine. About two thirds of it is the IIP3
transient at three tone levels, which the iip3 bench's measurement needs at the least. The history of the
gap, and the terms each step added, are in the note on the model's gain terms.

Outside the compared points we ran the model at tt against the whole circuit's AC at trim 8
(exploration decks on the model bench's folder, schematic, attenuator extracted):

- From 170 to 860 MHz both modes agree within 0.07 dB (21.17 against 21.22 dB at 170 MHz and
  20.60 against 20.55 dB at 860 MHz in high-gain mode, 13.53 against 13.60 dB and 10.76 against
  10.81 dB in low-gain mode).
- Attenuator codes 1 to 4 agree within 0.05 dB. At code 5 the model gives -9.47 dB against
  -9.26 dB, so its last step is 6.27 dB against 6.11 dB. The coupling of the off taps and the
  bus wiring, now in the model, moved it by 0.07 dB, and the cause of the rest is not found.

Sweep
-----

``make model-sweep`` runs the model over the trim codes, the attenuator codes and the band from
model/params_tt.txt and writes build/model/sweep.txt. At tt (model):

Gain against trim code at 600 MHz, attenuator code 0 (dB):

::

   trim  high   low    IIP3 high (dBm)
      0  17.19   7.31   -1.38
      1  17.76   7.86   -1.95
      2  18.25   8.42   -2.44
      3  18.73   8.75   -2.92
      4  19.13   9.24   -3.31
      5  19.54   9.69   -3.73
      6  20.08  10.19   -4.27
      7  20.49  10.53   -4.68
      8  20.94  10.98   -5.13
      9  21.38  11.39   -5.56
     10  21.84  11.96   -6.03
     11  22.36  12.49   -6.55
     12  22.77  12.87   -6.96
     13  23.26  13.40   -7.44
     14  23.84  13.92   -8.03
     15  24.33  14.42   -8.52

Gain against attenuator code at 600 MHz, trim 8 (dB):

::

   code  high   low    step high
      0  20.94  10.98   0.00
      1  15.00   5.00   5.94
      2   8.95  -1.06   6.05
      3   2.89  -7.12   6.05
      4  -3.20  -13.21   6.09
      5  -9.47  -19.48   6.27

Gain against frequency, trim 8, attenuator code 0 (dB):

::

    MHz  high   low
    170  21.17  13.53
    240  21.12  12.36
    470  21.02  11.18
    600  20.94  10.98
    750  20.78  10.84
    860  20.60  10.76

Calibration against the model
-----------------------------

``make model-calibration`` runs the RTL of bluvane_cal itself in Icarus against the model, 1000
times, each with its own draw of the detector-chain offset (fixed seed 1). The comparator
reports larger when the model's gain plus the draw lies above the gain at which the transistor
chain balances (balance_gain_db, 20.736 dB at tt, from the AC copy of the search in the model
bench). The draws are normal with a mean of zero and a sigma of 0.1073 dB, a third of the
offset bench's 3-sigma figure at tt in the last CI run (row chain_offset, 0.322 dB over 30
samples). The mean is left at zero because the chain balance row reads between -0.013 and
0.020 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (model)
   * - Runs ending at trim 6, 7 and 8
     - 7, 971 and 22
   * - Calibrated gain, lowest and highest
     - 20.08 and 20.94 dB
   * - Calibrated gain, mean
     - 20.50 dB
   * - Fraction inside 20 +- 1 dB
     - 1.000

The cal bench's transient at tt ends at trim 7 with 20.43 dB, and the model's runs without an
offset draw end there too (20.49 dB). The search needs its largest draws, about 2 sigma, to move
one code either way, so the spread of the calibrated gain is one trim step.

Limits of the model
-------------------

- The noise figure is one figure per corner. The nf bench's neighbours of the calibrated code
  differ from it by up to 0.4 dB at fast_hot, and the model does not follow them.
- IIP3 follows the LNA's gain only. The iip3 bench's low-gain run at tt gives 4.77 dBm, and the
  model gives 5.28 dBm for the same state. At slow_cold the bench gives -1.39 dBm and the model
  5.02 dBm, so the model's low-gain IIP3 must not be used for design there.
- The model is small-signal. It knows nothing of clipping, the output clamps or settling.
