Gain cells ahead of the detectors
=================================

The first detector moved only 6.9 mV per dB at balance (envdet bench, tt, schematic), so the
diode pair's offset of 1.09 mV (1 sigma) alone was 0.16 dB, or 0.5 dB at 3 sigma, against a
budget of 0.35 dB at 3 sigma for the pair, the comparator and any gain ahead of them. Gain
after the detectors would raise the pair's offset with the signal, so the amplitude at the
diodes must rise instead.

Each detector now has its own RF gain cell (bluvane_rfgain, in the detector's file) between
its input pins and its coupling capacitors. The cell is an NMOS pair with resistor loads. The
inputs are AC-coupled through 400 fF and biased from a divider at about 0.64 VDDD. Each source
has its own 1 kohm tail resistor, and one 330 ohm resistor between the sources sets the
differential degeneration, so the degeneration has no mismatch between the sides. The gain is
about 2.2 from the pins to the cell's outputs at 600 MHz (2.17 at tt in the cal bench), and
the cell draws about 0.65 mA from VDDD at tt, 1.2 mW for each detector.

The two cells are identical. The output detector keeps its skew in its coupling capacitors
after the gain cell. The skew is 0.10 dB (see the note on the reference tone and the input match).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Run
   * - Slope at balance
     - 6.9 mV/dB
     - 17.0 mV/dB
     - envdet bench, tt, schematic
   * - Input capacitance
     - 38.7 fF
     - 42.7 fF
     - envdet bench, tt, schematic
   * - Settling to 0.1 dB after +2 dB / -2 dB
     - 120 / 122 ns
     - 155 / 137 ns
     - envdet bench, tt, schematic
   * - Ripple at the output
     - 0.009 mV
     - 0.028 mV
     - envdet bench, tt, schematic
   * - Chain offset under mismatch, 1 sigma
     - 0.16 dB (pair alone)
     - 0.095 dB
     - see below

Systematic difference between the instances
-------------------------------------------

The offset bench drives both detectors from 50 ohm per side, the output side on VQ1 and the
reference side on ground, ramps the output level up and down across 1.2 dB and clocks the
comparator every 50 ns. The mean of the rising and falling crossings is the balance. Without
mismatch it lies at 0.06 dB at tt, which is the skew of the coupling capacitors alone
(0.045 dB between two equal sources in the envdet bench, within the 0.06 dB step of the ramp),
so the two instances now differ by nothing else that the bench can resolve.

The first offset bench drove the output side through 500 ohm, and its balance read 0.21 dB at
tt. That was the source's loss into the gain cell's input, which the calibration never sees,
because it compares the voltages at the pins. Both sides are now driven through 50 ohm.

Offset under mismatch
---------------------

The offset bench prints the balance less the designed skew (``offset_db``). Its row takes 30
fixed-seed samples at tt and judges the mean plus 3 sigma. The 30 samples were run with the
0.06 dB skew, before the skew moved to 0.34 dB (offset bench, tt, schematic): the balance ran
from -0.09 to 0.27 dB, with a mean of 0.081 dB and 1 sigma of 0.095 dB, so 3 sigma is
0.286 dB and the mean plus 3 sigma, taken from the skew, is 0.31 dB against 0.35 dB. Every
sample turned exactly once on each ramp. The bench resolves 0.06 dB a decision and averages two
crossings. The skew's smaller coupling capacitor adds no mismatch that the spread can show.

The before figures in the table are from the first detector (envdet bench, tt, schematic), and
the pair's 1.09 mV (1 sigma) over 6.9 mV/dB. The after figures are with the 0.34 dB skew. At
slow_cold and fast_hot the slope is 16.0 mV/dB, the ripple at most 0.042 mV and the settling at
most 170 ns (envdet bench, schematic). Without mismatch the offset is -0.02 dB at tt and
slow_cold and 0.075 dB at fast_hot (offset bench, schematic).

With the 0.20 dB skew the slope at balance is 17.2 mV/dB at tt, 16.2 at slow_cold and 16.4 at
fast_hot, the ripple at most 0.046 mV and the settling at most 169 ns (envdet bench, schematic).
The chain balance is -0.01 dB at tt and slow_cold and 0.02 dB at fast_hot (offset bench,
schematic). At ss, -40 C and 3.15 V with low resistors and capacitors the slope is 14.6 mV/dB,
still under the 15 mV/dB of the detector_slope row, and the chain balance 0.05 dB, against
14.3 mV/dB and 0.108 dB with the 0.34 dB skew (envdet and offset benches at the crossing,
schematic). The larger coupling cap of the output detector raised the slope there by
0.3 mV/dB, which is not enough, and the crossing stays listed.
