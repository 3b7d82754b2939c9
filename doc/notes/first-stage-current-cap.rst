LNA core current cap and the input match
=========================================

The four inverter stacks of LNA1 and LNA2 run between the rails VTOP and VBOT of
bluvane_lnareg. Where the core's natural current at full rails stays under a cap, the two pass
devices are fully on and the rails sit within about 10 mV of VDD and VSS. Where it would exceed
the cap, VTOP falls and VBOT rises by the same amount until the core draws the cap. The cap is
630 times the current I_ref of bluvane_lnaref, which rises about as the square of the absolute
temperature (0.57, 1.00 and 1.69 of its 27 C value at -40, 27 and 105 C) and scales as one over
the res_high_po sheet. The cap binds when cold and at the high supply, and at the sign-off
corners it binds only at tt, by a few percent.

Why the first stage needs a cap
-------------------------------

The reference tone is ten times the pilot's matched pin amplitude, and the calibrated gain is
referred to the real pins, so the calibrated gain moves one for one with the input match error
20 log10(0.5 / k), where k is the share of the generator voltage that reaches the pins. The
first stage's input impedance is 1/gm of its common-gate devices with the cross-coupling, and
its self-biased stacks set their current from the supply, the thresholds and the mobility.
Before the cap the differential input impedance at 600 MHz (real part, trim 8, AC of the whole
circuit, schematic with the attenuator extracted) ran from 51.8 ohm (ff, -40 C, 3.45 V) to
78.8 ohm (ss, -40 C, 3.15 V), a match error from +1.58 to -0.53 dB:

.. list-table::
   :header-rows: 1

   * - Devices
     - -40 C, 3.15 V
     - -40 C, 3.45 V
     - 105 C, 3.15 V
     - 105 C, 3.45 V
   * - ss
     - 78.8 ohm
     - 62.8 ohm
     - 78.6 ohm
     - 71.0 ohm
   * - tt
     - 64.1 ohm
     - 55.5 ohm
     - 72.1 ohm
     - 66.4 ohm
   * - ff
     - 57.1 ohm
     - 51.8 ohm
     - 68.3 ohm
     - 64.0 ohm

The cal bench then gave 21.166 dB with fast devices at -40 C and 3.45 V (trim 10), 20.986 dB at
-40 C and 3.15 V (trim 11) and 19.352 dB with slow devices at 105 C and 3.15 V (trim 6).

We swept the first stage's rails symmetrically in AC runs of the whole circuit to see which
current holds the input impedance (a study setup outside the repository: ideal rail sources on
the first stage, LNA2 coupled to it through ideal capacitors). The current that gives
a fixed input impedance hardly depends on process or supply: for 68 ohm it is 0.93 to 1.04 mA
per first-stage stack at -40 C over tt, ss and ff at both supplies, and 2.2 to 2.4 mA at 105 C.
It rises with temperature because the mobility falls, roughly as T squared. So the fix is a cap
on the current with that temperature law, rather than a fixed rail or a constant-gm bias:

- A constant-gm bias ties gm to one over a resistor, and res_high_po moves by 12.5 % each way
  between the resistor corners, which the kit pairs with ff (low) and ss (high). The input
  impedance would follow the resistor one for one, about 1.1 dB of match spread. A current
  moves the impedance by only about the 0.3 power of the current, so a current scaling as one
  over the resistor leaves about 0.3 dB. A beta multiplier also rises only 1.45 times from -40
  to 105 C here, against the 2.5 times that the stacks need.
- Cutting the current when hot costs noise. At fast_hot the noise figure was 5.41 dB at the
  natural current, 5.48 dB with 8 % less and 5.50 dB with 16 % less (.noise at the calibrated code
  and its neighbours in the same study setup). The cap is therefore set above the natural current at
  105 C and binds only where the stacks run too strong.
- The slow corners at 3.15 V run under the cap everywhere and keep their match error (about
  -0.5 dB). They set the low end of the calibrated gain.

Both stages share the rails. LNA2's inverters are DC-coupled copies of the first stage's, and
their trip points track only while both stages see the same rails.

The blocks
----------

bluvane_lnaref makes I_ref = Ip^2 / I0 in a four-transistor translinear loop in weak inversion,
with Ip a PTAT current (n UT ln 8 / R) and I0 mostly a CTAT current (a gate voltage over a
resistor) with 15 % of Ip, from VDDD. Its characterisation runs (tt, ss and ff at -40, 0, 27, 60
and 105 C, both VDDD ends) gave the law within 1.1 % at tt, 3.7 % between process corners at
typical resistors, 0.8 % over VDDD, a 3-sigma mismatch spread of 4.2 % over 30 seeds, 69 uA of
supply current and start-up within 0.79 us after a 1 us VDDD ramp. Its start-up gives a burst of
up to ten times the final current for about 100 ns.

bluvane_lnareg holds a replica of the first stage's upper inverter on VTOP and draws 3.75 I_ref
through it. An amplifier moves the PMOS pass device until the replica's source sits at VDD/2,
which caps the core at 168 replica currents. A second amplifier holds the centre of VTOP and
VBOT at VDD/2 through the NMOS pass device, so the stacks' midpoints stay at VMID. The replica is
fitted to the core rather than scaled from it, because narrow LVT NMOS fingers are much weaker
than the core's in the models. Without I_ref (VDDD off) both passes are turned on and the core
sees the full rails.

Power-up and supply ramps
-------------------------

The first whole-circuit run with the cap (signoff run of this configuration, schematic,
attenuator extracted) met every calibration row but failed stress_ramp_1us with 2.77 V. Three
causes were found in turn, each by the ramp bench's sequences at slow_cold, tt and fast_hot
rerun with the changed regulator:

- bluvane_lnaref starts with a burst of up to ten times I_ref for about 100 ns. It reached the
  sink and the amplifiers' tails and pulled SENSE towards VSS, which left the upper amplifier's
  input device with 2.77 V of Vsg while VDDD ramped with VDD on. The mirror gates now sit
  behind a low-pass. At 2 us the loops stayed unbiased so long after power-up that VTOP dipped
  by 0.2 V when the cap engaged and the start-up bench read 5.42 us at tt against at most 5 us;
  at 1 us it reads well under a microsecond and the burst stays out.
- The PMOS pass's gate capacitance to VDD carried GTOP up with VDD, so the pass stayed nearly
  off until its amplifier woke. VTOP lagged VDD by up to 0.3 V, the lower loop followed it
  symmetrically, and at the ramp's end VTOP snapped up faster than the lower loop could bring
  VBOT down. VBOT reached 0.81 V, VMID 2.03 V, and an attenuator switch saw 2.04 V (slow_cold,
  VDD ramp with VDDD on). A 3.8 pF MIM from GTOP to VSS and one from GBOT to VMID now open both
  passes with the ramp. A 7.6 pF one on GTOP was tried first and held GTOP at 1.53 V with VDDD
  off, 1.92 V across the pass's gate; with the 3.8 pF one the pass keeps at most 1.44 V of Vsg in
the same sequence (ramp bench, slow_cold, VDD ramp with VDDD off).
- While VDD is down with VDDD on, the reference diode's cascode is off and the clamp that takes
  I_ref then held IREF at 0.77 V at slow_cold, above its 0.64 V in operation. The low-pass kept
  that level into the next VDD ramp, the sinks ran at several times their current, and the
  upper amplifier's input device saw 2.05 V. The clamp is now eight times wider and holds IREF
  at 0.64 V there.

A fourth change is in bluvane_lvlshift: the whole circuit's operating point at slow_cold did
not converge in some gain states of the overload bench once the regulators shared the circuit
with the level shifters' FOOT nodes, which had no DC path in the off leg. Each leg now has a
leaker that ties FOOT towards VMID while the leg is off (doc/notes/overload-operating-point.rst).

Start-up where the cap binds
----------------------------

The mirrors behind the reference's 1 us low-pass sit in weak or moderate inversion, so their
currents reach their final values only several time constants after IREF itself, and the
regulators take hold 3 to 4.5 us after a 1 us ramp where the cap binds. The rails then step to
their regulated levels: the startup bench reads 4.07 us with tt devices at -40 C and 3.45 V and
3.30 us with ff devices at 105 C, 3.45 V and high resistors (signoff sim of the crossings
configuration, schematic, attenuator extracted), within the 5 us row. With ff devices at -40 C
and 3.45 V the cap binds hardest, VBOT settles at 0.285 V, and LNA2's lower outputs, which trip
at 0.56 of the way from VBOT to VMID, settle at 1.087 V, 52 mV outside the bench's window of
VDD/4 +- 5 % of VDD, so the bench fails there. The window holds only while each rail moves by
at most about 0.17 V.

A cap of 672 I_ref (16 sink units instead of 15) was tried at that corner (startup and cal decks
rerun with the changed netlist, outside CI, while the reference's CTAT loop still oscillated and
shifted I_ref in the startup bench; doc/notes/reference-loops.rst): VBOT settled at 0.252 V and
LNA2's lower outputs at 1.068 V, still outside the window, while the calibrated gain rose from
20.38 to 20.55 dB (trim 12, match error +0.36 dB). The rails move little for a large change of
current there, so a cap that holds the window would take the calibrated gain at ff and -40 C
over 21 dB. The case stands in signoff/pending.

At ff, 105 C and 3.15 V, where the cap does not bind, AC of the whole circuit at trim 15 gives
20.440 dB with the regulator and 20.464 dB with VTOP and VBOT tied to VDD and VSS in its place
(the trim bench's deck with the 1 Tohm shunt, study copy of its netlist), so the passes cost
0.02 dB there.

Attempts on the cap
-------------------

The cap was first set at 714 I_ref. The cal bench then gave 20.88 dB at ff, -40 C, 3.45 V, inside
the window by 0.12 dB, so it was lowered to 630 I_ref, where an AC estimate of the search put all
twelve crossings of supply, temperature and tt, ss and ff devices between 19.05 and 20.61 dB
(AC runs of the whole circuit outside CI, gain at each code and the input match against the
detectors' trip point).
A lower cap would pull the cold fast corners further down but starts to bind at tt, where every
percent of current costs noise.

Results
-------

Calibrated gain, cal bench, signoff run of this tree (schematic, attenuator extracted), against
the circuit before the cap (same bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the cap
     - With the cap
     - Pins against a matched input
   * - ff, -40 C, 3.45 V
     - 21.17 dB (trim 10)
     - 20.383 dB (trim 12)
     - +0.26 dB
   * - ff, -40 C, 3.15 V
     - 20.99 dB (trim 11)
     - 20.279 dB (trim 12)
     - +0.21 dB
   * - ss, 105 C, 3.15 V
     - 19.35 dB (trim 6)
     - 19.318 dB (trim 6)
     - -0.58 dB
   * - tt
     - 20.43 dB (trim 7)
     - 20.272 dB (trim 7)
     - +0.47 dB
   * - slow_cold
     - 19.53 dB (trim 6)
     - 19.503 dB (trim 6)
     - -0.53 dB
   * - fast_hot
     - 20.09 dB (trim 13)
     - 20.066 dB (trim 13)
     - +0.19 dB

The last column is 20 log10(0.5 / k) at the calibrated code (calibration-reference note). The
slow corners at 3.15 V run under the cap and keep their match error, so ss at 105 C and 3.15 V
sets the low end, 0.32 dB inside the window. The other crossings are in doc/crossings.rst.

The same run gave, against the circuit before the cap: NF 5.463 dB at fast_hot (code 12,
5.42 dB before), IIP3 -9.797 dBm at fast_hot (code 14, -9.77 before), low-gain IIP3 -1.47 dBm at
slow_cold (-1.39 before), S11 -12.15 dB, supply power 24.0 mW at tt (25.2 before), phase margins
62.98 and 67.04 degrees, start-up 0.022 us, ramp stress 1.861 V (1 us) and 1.850 V (100 us), and
the regulators' own loops 93.3 degrees at tt and 73.3 degrees with ff devices at -40 C (rails
bench; at slow_cold and fast_hot both passes are fully on and no loop reaches unity gain).
The clean-clone ``.ci/run`` of the tree with the level shifters' FOOT leakers and the shunted
gain AC runs gave the same calibrated gains, NF 5.418 dB at fast_hot (code 12), 1 us ramp stress
1.873 V at slow_cold (a FOOT leaker's \|Vgs\| while VDDD ramps) and trim_range_up 1.015 dB at
fast_hot, where the tree before the cap read 1.20 dB without the shunt.
