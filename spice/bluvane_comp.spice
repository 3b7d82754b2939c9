* bluvane_comp
.subckt bluvane_comp INP INN CLK OUT VDDD VSS

* CLOCK INPUT
* A lightly loaded kit buffer overshoots VDDD by about 0.1 V. The resistor and the gate load
* round the edge, so no gate sees the overshoot. The edge is also kept slow (3.5 ns from 10
* to 90% at tt), because the clocked gates couple into latch and drain nodes that are held
* only by reset switches that are turning off. A slow edge lets the tail current drain that
* charge while it comes. At ss, -40 C with low resistors 80 kohm left DP 77 mV above VDDD.
XRCLK CLK CLKF VSS sky130_fd_pr__res_high_po w=0.35 l=108 ; about 120 kohm, 1.5 ns with the clocked gates

* PREAMPLIFIER
* The inputs sit near 1.4 V, so a latch pair driven from them runs in deep triode and the
* device in series with it sets the branch currents. Under mismatch the 2 um drain switches
* of the earlier latch decided alone, with an offset of several hundred mV. This static
* stage keeps the input pair in saturation at about 8 uA a side, and its gain of about 10
* divides the offset of the latch behind it. The input pair sees no clock, so the detector
* outputs see a static load and little kickback.
XMIP AN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 50 um2, 0.7 mV of offset sigma
XMIN AP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; matches MIP
XRLN VDDD AN VSS sky130_fd_pr__res_high_po w=1 l=300 ; about 110 kohm, 300 um2 keeps load mismatch near 0.1 mV
XRLP VDDD AP VSS sky130_fd_pr__res_high_po w=1 l=300 ; matches RLN
XRT TAIL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35 ; about 40 kohm, 15 uA in all

* STRONGARM LATCH
* The tail switch starts the evaluation. Its pair is driven from the preamplifier near 1 V,
* so the pair and not the switch sets the branch currents.
* When ST falls, the pair's channel forms and draws part of its charge from DP and DN while
* only the reset switches hold them. A 6/1 pair lifted DP 180 mV above VDDD at ff and -40 C,
* so the pair is small and the drain reset switches are twice as wide as the others.
XMT ST CLKF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; tail switch
XMAP DP AP ST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 1 um2, about 0.5 mV at the input after the gain
XMAN DN AN ST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MAP
XMNP LN LP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cross-coupled NMOS
XMNN LP LN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MNP
XMPP LN LP VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; cross-coupled PMOS
XMPN LP LN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MPP

* RESET
XMRLN LN CLKF VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRLP LP CLKF VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRDP DP CLKF VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; holds DP while the pair turns on
XMRDN DN CLKF VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MRDP
* Once MRDP is off, the rest of the clock edge (about |Vtp|, largest at ss and -40 C) still
* couples into DP through its overlap capacitance. The MIMs divide that step.
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; matches XCDP

* At reset the low latch output coupled into the high one through the cross-coupled
* gate-drain capacitance as it rose, and pushed it 76 mV above VDDD at tt. The equaliser
* passes that charge to the rising side, so LP and LN reach VDDD together.
XMEQ LN CLKF LP VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; sized like the reset switches, same load on LP and LN

* LATCH OUTPUT BUFFERS
* The NAND inputs load LP and LN with a Miller capacitance that depends on the stored state,
* which favoured a repeat of the last decision by more than 1 mV. Two inverters per side
* give both latch outputs the same load in every state.
* GP and GN fall in about 0.4 ns and rise in about 2 ns (tt, 10 to 90%). A GN rise of 80 ps
* lifted the stack node SQ 130 mV above VDDD before MSN2 could discharge it.
XMBP1 FP LP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XMBN1 FP LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMBP2 FN LN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XMBN2 FN LN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* LP rising at reset couples into FP through the first inverter before it can pull FP down.
XCFP FP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 10 fF, damps that step
XCFN FN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; matches XCFP
XMBP3 GP FP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak pull-up, slow GP rise at reset
XMBN3 GP FP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMBP4 GN FN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak pull-up, slow GN rise at reset
XMBN4 GN FN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XCGP GP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 34 fF, sets the GP edges
XCGN GN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches XCGP

* NAND SR LATCH
* GP and GN are both high during reset, which holds the last decision. A floating stack
* node (SQ, SQB) was pulled to -0.3 V by the falling gates, which put 2.1 V across the
* upper NMOS. MSK and MRK tie each stack node to its output while the set or reset input
* is low, and the input at the bottom of the stack grounds it otherwise.
* A fast Q edge coupled into QB through MRN1 and MRP2 while QB was held only by the turning
* off MRP2, and QB rose 150 mV above VDDD. Weak set devices and a load on Q and QB stretch
* the rise from 0.12 ns to about 1.8 ns at tt, so MRP2 drains the coupled charge as it comes.
XMSP1 Q GN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak set, slow Q rise
XMSP2 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMSN1 Q QB SQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMSN2 SQ GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; narrow, less GN coupling into SQ
XMRP1 QB GP VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; matches MSP1
XMRP2 QB Q VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRN1 QB Q SQB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMRN2 SQB GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; matches MSN2
XMSK SQ GN Q VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; stack node tie
XMRK SQB GP QB VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; stack node tie
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 34 fF, sets the Q edges
XCQB QB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches XCQ

* OUTPUT BUFFER
XMOP OUT QB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives one logic input
XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* WIRE-LOAD ESTIMATES
Cw1 CLKF VSS 2f ; clock to seven gates
Cw2 AP VSS 3f ; load resistor to latch pair
Cw3 AN VSS 3f ; load resistor to latch pair
Cw4 TAIL VSS 1f ; pair sources to tail resistor
Cw5 DP VSS 2f ; latch pair to latch
Cw6 DN VSS 2f ; latch pair to latch
Cw7 LP VSS 2f ; latch to buffer
Cw8 LN VSS 2f ; latch to buffer
Cw9 GP VSS 1f ; buffer to SR latch
Cw10 GN VSS 1f ; buffer to SR latch
Cw11 Q VSS 1f ; SR cross wiring
Cw12 QB VSS 1f ; SR cross wiring
Cw13 OUT VSS 3f ; output to the cell edge
.ends
