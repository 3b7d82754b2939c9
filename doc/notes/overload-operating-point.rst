Overload bench at slow_cold
===========================

In the run of ``.ci/run`` on this tree the overload bench stopped at slow_cold on its sixth
state (170 MHz, trim 8, attenuator code 5): the transient's operating point failed, and the
bench refuses a transient that would start from a guess. The five states before it give LNA1
at 1.778 V at most. The same state at code 0 and every state at tt and fast_hot found their
operating points, and the ramp bench, which starts from 0 V, runs code 5 at slow_cold.

The cause has not been traced yet. Code 5 closes the attenuator's last tap and opens the
others, and at ss and -40 C the drawn level shifters and the LNA2 switches have the least
leakage to settle their floating nodes, which an operating point without a history can leave
undefined. stress_0dbm and lna1_stress_0dbm stand in signoff/pending until the state runs.
