CI run time
===========

``.ci/run`` on a clean clone with an empty HOME took 83 minutes and 597 CPU minutes on 8 cores
with the second circuit. The same run now takes 46 minutes and 302 CPU minutes. Every figure
below is from single benches run alone at one corner on this tree, unless it says otherwise.

What was changed
----------------

- KLU for every transient of the whole circuit (ramp, overload, iip3, cal, power) and for the
  stability bench's AC runs: a quarter off each run with the same time points. ngspice refuses
  KLU for ``.noise``, so nf keeps the default solver.
- iip3 steps at 20 ps and reads from 40 to 60 ns (doc/notes/iip3-window.rst): 8 to 9 CPU
  minutes a corner instead of about 45.
- ramp bounds its steps at 10 ns on the 1 us ramps and 200 ns on the 100 us ramps, against
  4 ns and 50 ns before. At fast_hot the worst device of the two costliest decks moved by
  1.1 mV and 0 mV. About 9 CPU minutes a corner instead of about 27.
- stability runs its two gain modes side by side: 4 minutes at slow_cold instead of 12.
- overload runs each state in one ngspice process paused at every check
  (doc/notes/overload-bench-cost.rst).
- offset steps at 50 ps instead of 20 ps, with the same decisions and balance at tt: 38 s a
  sample instead of 90 s.

Where the time goes
-------------------

In the last ``.ci/run`` signoff started the eleven cal runs first. The first eight took
10 minutes, and the last three, which ran beside the multi-threaded ramp, overload and iip3
benches, 21 minutes. A cal run is about 33 000 time steps of the whole circuit with the
co-simulated logic, set by the integration error rather than the largest step: 100 ps moved
the detector difference by 1.4 mV and saved no time. The comparator bench started last and
held three cores for the final 5 minutes.

Run alone, three at a time on the idle machine, a cal run at tt took 5.9 minutes and wrote
34 551 time points, one for every 50 ps step, so the largest step sets its cost. Raising
reltol to 2e-3 or trtol to 14 changed neither the time nor the result. The benches run alone
add up to about 250 CPU minutes (cal 66, overload 55, ramp 27, iip3 27, stability 19, offset
20, comparator 14, the rest about 20), and a fully loaded machine stretches each run by about
a fifth, so the present benches cannot fit in 30 minutes on 8 cores, however they are ordered.

Later changes
-------------

- The comparator bench steps at 20 ps instead of 10 ps. At the three corners every figure came
  within 0.8 mV of the CI run (comp_below_vss 21.36 mV against 22.15 mV at slow_cold, the rest
  within 0.06 mV), with no decision error, in about 105 s a corner.
- The project's rows are listed longest bench first. In the CI run signoff started the benches
  in the order of their first rows, and the comparator bench, started last, held three cores for
  the last five minutes.
- ``make test`` runs the two configurations side by side. The attenuator's DRC, LVS and
  extraction took the last minute of the CI run on their own.

- The model bench runs its IIP3 transient beside its other decks: 1 min 50 s at tt alone
  instead of about 2 min 30 s, with the same figures.

With these and the model, logic and flow benches added, ``.ci/run`` on a clean clone with an
empty HOME took 36 minutes and 257 CPU minutes on the otherwise idle machine, and 39 minutes and
273 CPU minutes in a second run of the same tree with one tool changed, which gave the same
figures. In the first run signoff's benches took 31.5 minutes and its three planted faults,
which it runs one after another once every bench is done, 4 minutes (the model bench's fault
alone 2.5); in the second 33.5 and 4.6 minutes. Three of the eleven cal runs
again started after the first eight and ran beside the multi-threaded benches, at 18 minutes
each against 7.5 for the first eight, but they ended six minutes before the last bench, so the
run is now set by the total work rather than by one long run.

Tried and left out
------------------

- Device bypass (``.option bypass=1``) took a sixth off a cal run at tt with the same result
  (20.428 dB, trim 7). Over all benches at slow_cold and fast_hot it broke the AC operating
  points (atten_step4 -10.99 dB at slow_cold, low_gain_drop_max 36.4 dB) and moved the detectors
  (detector_settle_up 218 ns against 168 ns; the cal run at fast_hot stopped on trim 14 with its
  output 0.40 dB over the reference). It is not used anywhere.
- A 100 ps step in the cal run, with ngspice's trtol for XSPICE circuits raised from 1 to 7
  (``set xtrtol=7``), read the gain 0.10 dB low and moved the result by one code at tt and in
  samples 1 and 3. A 25 ps step read 0.016 dB over the 50 ps one at tt and in sample 1
  with the same decisions, so 50 ps stays.
- Ten points a decade instead of twenty in the stability bench took 13 % off its CPU time at
  slow_cold and moved LNA1's margin by 0.24 degrees. Most of its time goes into the sixteen
  operating points of each mode, so the sweep stays.

What is left
------------

The benches' own cases are what the reviews asked for: eleven cal runs (three corners and the
eight mismatch samples of cal_gain_mismatch), 36 overload states a corner (170, 600 and 860 MHz;
the calibrated code, both neighbours, trims 0 and 15 and low-gain mode; attenuator codes 0 and
5), 27 ramp sequences a corner, 30 offset samples, and every trim code in both modes for the
phase margins. Each run now steps as coarsely as its figures allow, so about 260 to 270 CPU
minutes remain, and 8 cores take more than 30 minutes over them. A shorter CI needs more cores
or fewer cases in CI, and neither is decided here.
