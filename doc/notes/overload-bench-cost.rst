Overload bench run time
=======================

The overload bench runs 36 states a corner (170, 600 and 860 MHz, the calibrated trim code and
both neighbours, low-gain mode, trims 0 and 15, attenuator codes 0 and 5). Each state is a
whole-circuit transient at 50 points a period that is checked after 16, 32, 64 and 128
periods and ends at the first check where the last period's peak stress differs from the one
before by under 1 mV.

Staged transients
-----------------

Each state used to be a new batch run at every check, so a state that settled after 64
periods simulated 16 + 32 + 64 = 112 periods. Each state now runs in one ngspice process in
pipe mode, stopped at every check (``stop when time > T``), written out, judged and resumed.
A state that settles after N periods simulates N periods, so the saving is 48 of 112 periods
for a state that needs 64 and 16 of 48 for one that needs 32. A state that settles at the
first check costs the same as before.

We compared one state (170 MHz, trim 11, code 0, fast_hot) stopped at 16 periods and resumed
to 32 with one unbroken batch run of 32 periods. The two are identical up to the stop. After
it the steep edges of LNA2's outputs differ by up to 21 mV, because the time steps differ,
while the period peaks of the stress agree within 0.5 mV and the worst stress is the same to
0.1 mV.

When a stop falls while a step is still being solved, ngspice ends the run with "Too many
iterations without convergence" instead of a pause. At slow_cold this happened in 12 of the
36 states, each time at the first check, and all 12 settled there. The points written up to
the stop are sound and are judged. If the state needs a longer run, it is started again and
taken straight to the next check.

Settling by block
-----------------

At fast_hot the level shifters and the comparator hold VDDD (1.85 V) across some of their
devices all the time, and at slow_cold 1.75 V. That steady value sets the peak of the whole
circuit's envelope in almost every state, so the check passes at 16 periods even while a
block below it is still charging. A block creeping up from under that floor to the 1.89 V
limit would be missed.

We tried judging each block's own envelope (the instances directly under the circuit, such
as LNA1, LNA2, the attenuator and each level shifter) and letting a state end only when every
block had settled. At fast_hot the bench ran to its end with the same worst figures as under
the whole-circuit rule, and at slow_cold it ran to its end too. At tt it stopped on 600 MHz,
trim 15, code 0, because the output detector's peak still fell by 3.5 mV a period after 128
periods (1.4775 then 1.4740 V), far below any limit.

Judging only growth was the next step, and it still stopped at ss, -40 C and 3.45 V on
600 MHz, trim 5, code 0: the output detector was still charging after 128 periods (213 ns, less
than its settling time), about 0.4 V under the worst device.

The bench now ends a state when the whole circuit's peak has settled and no block's peak
still grows by 1 mV a period at a rate that, held for another 128 periods, would reach the
state's worst figure. A settling peak grows ever more slowly, so the constant rate bounds it.
A block charging toward the worst device is followed, and a detector charging far below it
is not.

Results
-------

Overload bench on this tree, schematic with the attenuator extracted, one worker. The periods
are those simulated over the 36 states, against what the same checks cost as separate batch
runs.

.. list-table::
   :header-rows: 1

   * - Corner, settling rule
     - Wall time
     - States past 16 periods
     - Periods simulated (as batch runs)
   * - fast_hot, whole circuit
     - 14 minutes
     - 1 at 32
     - 592 (608)
   * - fast_hot, every block
     - 16.5 minutes
     - 7 at 32, 1 at 64
     - 736 (896)
   * - slow_cold, every block
     - 23 minutes
     - 14 at 32, 1 at 128
     - 912 (1248)

Settling by block cost 2.5 minutes at fast_hot, and the staged runs saved 18 % of the
simulated periods at fast_hot and 27 % at slow_cold under that rule. The stress figures of the
two fast_hot runs are the same (1.881 V for the whole circuit, 1.673 V for LNA1).
