* bluvane_rfgain
.subckt bluvane_rfgain INP INN OUTP OUTN VDDD VSS

* INPUT COUPLING
XCIP INP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, about 0.9 of the input reaches the gate
XCIN INN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matches CIP
XRGP GP BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=44 ; about 45 kohm, 8 MHz high-pass with CIP
XRGN GN BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=44 ; matches RGP

* GATE BIAS
XRBU VDDD BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=16 ; about 17 kohm
XRBD BIAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29 ; about 30 kohm, BIAS near 0.64 VDDD
XCB BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* DEGENERATED PAIR
* The gain is the load over the degeneration and 1/gm, about 2.2 at 600 MHz. Each side has its
* own tail resistor and the degeneration is one resistor between the sources, so the
* degeneration has no mismatch between the sides and the tails set only the bias.
XMP OUTN GP SP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 0.3 mA at tt, gm about 4 mS
XMN OUTP GN SN VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; matches MP
XRD SP SN VSS sky130_fd_pr__res_high_po w=4 l=3 ; about 330 ohm across the sources
XRTP SP VSS VSS sky130_fd_pr__res_high_po w=3 l=8 ; about 1 kohm tail
XRTN SN VSS VSS sky130_fd_pr__res_high_po w=3 l=8 ; matches RTP

* LOADS
XRLP VDDD OUTN VSS sky130_fd_pr__res_high_po w=3 l=11 ; about 1.3 kohm, 33 um2 for 0.4 % matching
XRLN VDDD OUTP VSS sky130_fd_pr__res_high_po w=3 l=11 ; matches RLP

* WIRE-LOAD ESTIMATES
Cw1 GP VSS 2f ; coupling cap to gate
Cw2 GN VSS 2f ; coupling cap to gate
Cw3 OUTP VSS 4f ; drain to the detector's coupling cap
Cw4 OUTN VSS 4f ; drain to the detector's coupling cap
Cw5 SP VSS 2f ; source to degeneration
Cw6 SN VSS 2f ; source to degeneration
.ends

* bluvane_envdet
* output_detector=1 selects the detector on OUTP/OUTN, whose input divider is 0.10 dB weaker
* than that of the reference detector (output_detector=0, the default).
.subckt bluvane_envdet INP INN OUT VDDD VSS output_detector=0

* RF GAIN
* The diodes see about twice the input amplitude, so the detector difference moves about
* two and a half times faster with the input and the pair's offset counts that much less.
XGAIN INP INN GAINP GAINN VDDD VSS bluvane_rfgain

* INPUT DIVIDERS
* The lower arm is only the diode and its junctions, with no trim cap. The output detector
* takes its skew from a smaller coupling cap. The skew is 0.10 dB: at the calibrated codes the
* pins carry less than half the generator voltage, which the reference tone cannot see, and a
* skew at or under zero would leave equal tones at the comparator's decision.
* Bottom plates face the inputs, to keep their parasitic off AP/AN.
XCCP GAINP AP sky130_fd_pr__cap_mim_m3_1 w={12 - 0.51*output_detector} l={12 - 0.51*output_detector} ; 295 fF, or about 270 fF for a 0.10 dB skew
XCCN GAINN AN sky130_fd_pr__cap_mim_m3_1 w={12 - 0.51*output_detector} l={12 - 0.51*output_detector} ; matches CCP

* INPUT BIAS
* AP and AN are fed straight from VDDD, each through a resistor that carries half the bleed.
* A filtered bias node would dip while a step recharges HOLD and slow the settling.
XRBP VDDD AP VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; about 10 kohm
XRBN VDDD AN VSS sky130_fd_pr__res_high_po w=0.35 l=9 ; matches RBP

* DETECTOR DIODES
* The regular NMOS matches three times better per area than the LVT PMOS (3.4 against
* 10.9 mV um in the kit), so 12 um2 already holds the pair offset near 1 mV. The bodies sit on
* HOLD in one isolated p-well, because body effect would pull HOLD below the comparator's range.
XMDP AP AP HOLD HOLD sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 12 um2 for offset, short so its gate loads AP little
XMDN AN AN HOLD HOLD sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; matches MDP
CJ HOLD VDDD 52f ; isolated p-well of about 120 um2 to deep n-well on VDDD, linear estimate at tt

* HOLD AND BLEED
* The bleed is a resistor to VSS. With 1.2 to 1.4 V across it the current moves by under 1 %
* with the amplitude, so it acts as a constant current, and its mismatch barely moves OUT.
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF plus the diodes and the well
XRB HOLD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=697 ; about 700 kohm, 1.9 uA at tt, 240 um2 for matching

* OUTPUT FILTER
XRF HOLD OUT VSS sky130_fd_pr__res_high_po w=0.35 l=44 ; about 50 kohm
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, 10 ns, also soaks up comparator kickback

* WIRE-LOAD ESTIMATES
Cw1 AP VSS 2f ; divider to diode
Cw2 AN VSS 2f ; divider to diode
Cw3 HOLD VSS 3f ; diodes, bleed and hold plate
Cw4 OUT VSS 5f ; output to the cell edge
.ends
