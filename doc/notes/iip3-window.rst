IIP3 window and time step
=========================

In the ``.ci/run`` of the second circuit the iip3 bench gave no figure at tt. The IM3 product of
trim code 5 at -38 dBm lay exactly 10.0 dB over the floor, and the bench asks for more than
10 dB. The floor rose and fell with the tone level, 80 dB under the tones, so it was no
numerical noise but leakage of the tones themselves.

We ran code 5 at tt and -38 dBm to 90 ns and read the same spectrum in later windows:

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - IM3 (dB)
     - Floor (dB)
   * - 30 to 50
     - -97.6
     - -107.6
   * - 40 to 60
     - -97.4
     - -121.8
   * - 50 to 70
     - -97.3
     - -117.2

The tones still carried the tail of their start at 30 ns. The window now starts at 40 ns, and
IM3 reads the same within 0.3 dB.

The same run with a largest step of 2 ps, 10 ps and 20 ps gave the tones, both products and
the floor within 0.1 dB of each other, so the bench now steps at 20 ps and stops at 60 ns.

After the change (iip3 bench, schematic with the attenuator extracted):

- tt: -4.71 dBm at code 7, floors 24 dB or more under every followed product, in 2.7 minutes
  on four threads instead of about 40.
- fast_hot: -9.17 dBm at code 13 as before (-9.167 with the old window and step).
