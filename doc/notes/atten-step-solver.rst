Solver for the step benches
===========================

The ``atten`` and ``block`` benches select KLU (``.option klu``). With ngspice's default Sparse
solver, the extracted attenuator at fast_hot gave results that moved with the solver settings
while the operating point stayed the same to within 10 uV.

Code 4 of the block bench alone at fast_hot, 600 MHz, on the attenuator with the G0 divider:

.. list-table::
   :header-rows: 1

   * - Solver and options
     - Output at code 4 (dB)
   * - Sparse, default
     - -30.996
   * - Sparse, gmin 1e-10
     - -30.996
   * - Sparse, gmin 1e-9
     - -31.168
   * - KLU, default
     - -31.168
   * - KLU, gmin 1e-10 or 1e-9
     - -31.168

Codes 3 and 5 agreed within 0.001 dB. Sparse also moved with reltol and pivrel (step 5 from
5.93 to 6.30 dB) and with the model of the kit buffers on the code inputs, and each of its
results was smooth in frequency from 598 to 603 MHz, so the error does not show as noise.

The drawn attenuator as committed before the G0 divider gave step 5 at fast_hot of 5.75 dB with
Sparse and 6.12 dB with KLU on the same extraction, so the low step 5 that the termination unit
(12.9 um) was sized against came from the solver. We left the termination as it is, because
step 5 with KLU lies between 6.08 and 6.13 dB at the three corners.

The whole-circuit ``atten`` bench moved by at most 0.005 dB between the two solvers. The noise
benches keep Sparse, because KLU breaks ``.noise``.
