* bluvane_lna2
.subckt bluvane_lna2 INUP INUN INLP INLN OUTUP OUTUN OUTLP OUTLN MODEN MODEP
+ SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGP0 SEGP1 SEGP2 SEGP3 SEGP4 SEGP5
+ SEGLN0 SEGLN1 SEGLN2 SEGLN3 SEGLN4 SEGLN5 SEGLP0 SEGLP1 SEGLP2 SEGLP3 SEGLP4 SEGLP5 VTOP VBOT VQ1 VMID VQ3 VDD VSS

* Well junctions are linear estimates (CJ) at their operating reverse bias, as in bluvane_lna1.
* The stacks share the first stage's rails VTOP and VBOT, so the trip points still track.

* UPPER HALVES
* 1.5 mA per stack at tt. Each inverter is a 0.8 copy of the first stage's, same lengths and
* ratio, so the trip points track over corners. The first stage's outputs are stiff at DC, so
* any trip-point gap reaches these outputs multiplied by the open-loop gain of about 10.
* 0.8 rather than 0.65 gives the 2 dB of untrimmed gain that centres the trim range.
XMP5P OUTUP INUP VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=10.44 pd=92.9 ps=92.9
CJ5P VTOP VSS 62f ; own n-well on VTOP
XMN6P OUTUP INUP MID MID sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=4.18 as=4.18 pd=35.3 ps=35.3
CJ6P MID VDD 60f
XMP5N OUTUN INUN VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=10.44 pd=92.9 ps=92.9
CJ5N VTOP VSS 62f
XMN6N OUTUN INUN MID MID sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=4.18 as=4.18 pd=35.3 ps=35.3
CJ6N MID VDD 60f
XFUP OUTUP INUP MODEP SEGP0 SEGP1 SEGP2 SEGP3 SEGP4 SEGP5 SEGLP0 SEGLP1 SEGLP2 SEGLP3 SEGLP4 SEGLP5 VQ3 VSS bluvane_lna2_fbp
XFUN OUTUN INUN MODEP SEGP0 SEGP1 SEGP2 SEGP3 SEGP4 SEGP5 SEGLP0 SEGLP1 SEGLP2 SEGLP3 SEGLP4 SEGLP5 VQ3 VSS bluvane_lna2_fbp

* LOWER HALVES
XMP7P OUTLP INLP MID MID sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=10.44 pd=92.9 ps=92.9
CJ7P MID VSS 62f
XMN8P OUTLP INLP VBOT VBOT sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=4.18 as=4.18 pd=35.3 ps=35.3
CJ8P VBOT VDD 60f ; isolated p-well on VBOT
XMP7N OUTLN INLN MID MID sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=8 ad=10.44 as=10.44 pd=92.9 ps=92.9
CJ7N MID VSS 62f
XMN8N OUTLN INLN VBOT VBOT sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=4.18 as=4.18 pd=35.3 ps=35.3
CJ8N VBOT VDD 60f
XFLP OUTLP INLP MODEN SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGLN0 SEGLN1 SEGLN2 SEGLN3 SEGLN4 SEGLN5 VQ1 VDD VSS bluvane_lna2_fbn
XFLN OUTLN INLN MODEN SEGN0 SEGN1 SEGN2 SEGN3 SEGN4 SEGN5 SEGLN0 SEGLN1 SEGLN2 SEGLN3 SEGLN4 SEGLN5 VQ1 VDD VSS bluvane_lna2_fbn

* SHARED MIDPOINT
* equal caps to both rails keep MID at VDD/2 through a supply ramp
XCM1 MID VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRHM MID VMID VSS sky130_fd_pr__res_high_po w=0.35 l=22

* WIRE-LOAD ESTIMATES
Cw1 OUTUP VSS 10f
Cw2 OUTUN VSS 10f
Cw3 OUTLP VSS 10f
Cw4 OUTLN VSS 10f
Cw5 MID VSS 20f
.ends

* FEEDBACK NETWORK, LOWER HALF (NMOS SWITCHES, HIGH IS ON)
* The network is AC-coupled at both ends, and its nodes sit on VQ (VQ1 here) through the hold
* resistors, so every switch channel stays at its quarter point whatever the stage outputs do at
* DC or on a supply ramp.
* High-gain string: 560 ohm base plus six segments whose open-minus-shorted resistances are
* 35 to 1120 ohm in binary steps with an 80 ohm switch. The low-gain string joins it in
* parallel in low-gain mode through the cut switches at its two ends, and has its own six
* segment lines. In high-gain mode those lines hold still and both cut switches are open, with
* their bootstrap capacitors on the stage side, so the island only sees the stage through two
* open switches and sits on the coupled ends' level through its own hold resistors.
.subckt bluvane_lna2_fbn OUT IN MODE SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5 VQ VDD VSS
* 10 kohm straight across the stage, outside the coupled network. Without it the coupling caps,
* Miller-multiplied by the stage's open-loop gain, load the first stage's outputs below 50 MHz and
* take its self-bias loop under 45 degrees of margin in low-gain mode.
XRD OUT IN VSS sky130_fd_pr__res_high_po w=0.35 l=9.5
* 5 pF: 190 ohm each at 170 MHz against a low-gain string of 400 ohm and up
XCO OUT A sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI B IN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 20 kohm each: 100 ns with both caps, so the channels follow VQ through a 1 us ramp, and
* under 3 % of extra load on the output
XRHA A VQ VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRHB B VQ VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRB A H5 VSS sky130_fd_pr__res_high_po w=5.73 l=8.6
XR5 H5 H4 sky130_fd_pr__res_generic_po w=1 l=23.4
XS5 H5 H4 SEG5 VDD VSS bluvane_lna2_nsw wsw=10
XR4 H4 H3 sky130_fd_pr__res_generic_po w=1 l=12.4
XS4 H4 H3 SEG4 VDD VSS bluvane_lna2_nsw wsw=10
XR3 H3 H2 sky130_fd_pr__res_generic_po w=2 l=13.9
XS3 H3 H2 SEG3 VDD VSS bluvane_lna2_nsw wsw=10
XR2 H2 H1 sky130_fd_pr__res_generic_po w=2 l=7.9
XS2 H2 H1 SEG2 VDD VSS bluvane_lna2_nsw wsw=10
XR1 H1 H0 sky130_fd_pr__res_generic_po w=2 l=4.8
XS1 H1 H0 SEG1 VDD VSS bluvane_lna2_nsw wsw=10
XR0 H0 B sky130_fd_pr__res_generic_po w=2 l=2.9
XS0 H0 B SEG0 VDD VSS bluvane_lna2_nsw wsw=10
* 27 ohm cut switches at both ends of the low-gain string
XSO A LA MODE VDD VSS bluvane_lna2_nsw wsw=30
* 152 ohm base; segment steps 0.35 of the high-gain ones with 40 ohm switches
XRLB LA L5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.4
XRL5 L5 L4 sky130_fd_pr__res_generic_po w=1 l=8.4
XSL5 L5 L4 SEGL5 VDD VSS bluvane_lna2_nsw wsw=20
XRL4 L4 L3 sky130_fd_pr__res_generic_po w=1 l=4.5
XSL4 L4 L3 SEGL4 VDD VSS bluvane_lna2_nsw wsw=20
XRL3 L3 L2 sky130_fd_pr__res_generic_po w=2 l=5.2
XSL3 L3 L2 SEGL3 VDD VSS bluvane_lna2_nsw wsw=20
XRL2 L2 L1 sky130_fd_pr__res_generic_po w=2 l=3
XSL2 L2 L1 SEGL2 VDD VSS bluvane_lna2_nsw wsw=20
XRL1 L1 L0 sky130_fd_pr__res_generic_po w=2 l=1.85
XSL1 L1 L0 SEGL1 VDD VSS bluvane_lna2_nsw wsw=20
XRL0 L0 LB sky130_fd_pr__res_generic_po w=2 l=1.2
XSL0 L0 LB SEGL0 VDD VSS bluvane_lna2_nsw wsw=20
XSI B LB MODE VDD VSS bluvane_lna2_nsw wsw=30
* Island holds to the coupled ends rather than to VQ. In high-gain mode a cut switch whose gate
* follows A turns on at the peaks of a 0 dBm swing and pumps the island. Held on VQ, that
* current left A through its own hold and pulled the segment channels 0.08 V below VQ1 at
* fast_hot. Returned to A and B, it never leaves the network. 150 kohm each bridges the
* high-gain string with 300 kohm, under 1 % of its largest resistance.
XRHL LA A VSS sky130_fd_pr__res_high_po w=0.35 l=138
XRHL2 LB B VSS sky130_fd_pr__res_high_po w=0.35 l=138
.ends

* FEEDBACK NETWORK, UPPER HALF (PMOS SWITCHES, LOW IS ON)
* Same network held on VQ3. PMOS 4.8 times wider than the NMOS for the same on-resistance at
* VDD/2 of drive.
.subckt bluvane_lna2_fbp OUT IN MODE SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5 VQ VSS
XRD OUT IN VSS sky130_fd_pr__res_high_po w=0.35 l=9.5
XCO OUT A sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI B IN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRHA A VQ VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRHB B VQ VSS sky130_fd_pr__res_high_po w=0.35 l=19
XRB A H5 VSS sky130_fd_pr__res_high_po w=5.73 l=8.6
XR5 H5 H4 sky130_fd_pr__res_generic_po w=1 l=23.4
XS5 H5 H4 SEG5 VSS bluvane_lna2_psw wsw=48
XR4 H4 H3 sky130_fd_pr__res_generic_po w=1 l=12.4
XS4 H4 H3 SEG4 VSS bluvane_lna2_psw wsw=48
XR3 H3 H2 sky130_fd_pr__res_generic_po w=2 l=13.9
XS3 H3 H2 SEG3 VSS bluvane_lna2_psw wsw=48
XR2 H2 H1 sky130_fd_pr__res_generic_po w=2 l=7.9
XS2 H2 H1 SEG2 VSS bluvane_lna2_psw wsw=48
XR1 H1 H0 sky130_fd_pr__res_generic_po w=2 l=4.8
XS1 H1 H0 SEG1 VSS bluvane_lna2_psw wsw=48
XR0 H0 B sky130_fd_pr__res_generic_po w=2 l=2.9
XS0 H0 B SEG0 VSS bluvane_lna2_psw wsw=48
XSO A LA MODE VSS bluvane_lna2_psw wsw=144
XRLB LA L5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.4
XRL5 L5 L4 sky130_fd_pr__res_generic_po w=1 l=8.4
XSL5 L5 L4 SEGL5 VSS bluvane_lna2_psw wsw=96
XRL4 L4 L3 sky130_fd_pr__res_generic_po w=1 l=4.5
XSL4 L4 L3 SEGL4 VSS bluvane_lna2_psw wsw=96
XRL3 L3 L2 sky130_fd_pr__res_generic_po w=2 l=5.2
XSL3 L3 L2 SEGL3 VSS bluvane_lna2_psw wsw=96
XRL2 L2 L1 sky130_fd_pr__res_generic_po w=2 l=3
XSL2 L2 L1 SEGL2 VSS bluvane_lna2_psw wsw=96
XRL1 L1 L0 sky130_fd_pr__res_generic_po w=2 l=1.85
XSL1 L1 L0 SEGL1 VSS bluvane_lna2_psw wsw=96
XRL0 L0 LB sky130_fd_pr__res_generic_po w=2 l=1.2
XSL0 L0 LB SEGL0 VSS bluvane_lna2_psw wsw=96
XSI B LB MODE VSS bluvane_lna2_psw wsw=144
XRHL LA A VSS sky130_fd_pr__res_high_po w=0.35 l=138
XRHL2 LB B VSS sky130_fd_pr__res_high_po w=0.35 l=138
.ends

* BOOTSTRAPPED SWITCHES
* The gate is fed through 100 kohm and tied to the stage-side terminal A by a 0.3 pF MIM,
* so it follows the RF on the channel with a time constant of about 30 ns (under 4 % error at 170 MHz)
* and still settles within the nine-cycle wait of the search.
.subckt bluvane_lna2_nsw A B G VDD VSS wsw=10
XM A GS B A sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.6} ps={2*wsw+0.6}
* isolated p-well on A, deep n-well on VDD
CJ A VDD {1f*wsw}
XRG G GS VSS sky130_fd_pr__res_high_po w=0.35 l=98
XCB GS A sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends

.subckt bluvane_lna2_psw A B G VSS wsw=48
XM A GS B A sky130_fd_pr__pfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.6} ps={2*wsw+0.6}
* own n-well on A
CJ A VSS {0.58f*wsw}
XRG G GS VSS sky130_fd_pr__res_high_po w=0.35 l=98
XCB GS A sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
