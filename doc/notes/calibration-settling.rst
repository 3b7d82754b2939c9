Calibration and LNA2's coupled feedback networks
================================================

LNA2's feedback networks are AC-coupled at both ends through 5 pF and held on their quarter
points through 20 kohm, about 100 ns, and its bootstrapped gates take about 30 ns. In the cal
bench the gain read in transient at trim 8 before the search is lower than the AC gain at trim 8:
20.64 against 20.98 dB at tt, 19.58 against 20.66 dB at slow_cold and 18.15 against 18.44 dB at
fast_hot (cal bench in .ci/run on this tree and trim bench, schematic with the attenuator
extracted). The output's DC level in the transient also sits 30 to 60 mV above its AC operating
point.

The search then takes its decisions on a gain that reads low, and it lands high: trim 8 and
20.94 dB at tt, 0.06 dB inside the specification's 21 dB, and up to 20.97 dB over the eight
mismatch samples. The AC copy of the search used by the nf, iip3 and overload benches lands two
codes lower at tt and fast_hot (codes 6 and 12 against the calibration's 8 and 14), so those
benches no longer judge the code that the calibration reaches.

We have not yet found the part of the circuit that holds the transient away from the AC
operating point. The candidates are the hold time constant of the coupled networks against the
nine-cycle wait of each decision, and the charge that a segment switch throws onto the coupled
nodes when the trim word changes. This stands in signoff/pending as maximum_gain_code, and the
margin of cal_gain at tt is small.
