* bluvane_atten
.subckt bluvane_atten INUP INUN INLP INLN OUTP OUTN ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 VQ1 VMID VQ3 VDDD VSS

* LEVEL SHIFTERS
XLS0 ATT0 OUT0 GB0 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift
XLS1 ATT1 G1 GB1 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift
XLS2 ATT2 G2 GB2 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift
XLS3 ATT3 G3 GB3 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift
XLS4 ATT4 G4 GB4 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift
XLS5 ATT5 G5 GB5 VDDD VQ1 VMID VQ3 VSS bluvane_lvlshift

* G0 DIVIDER
* Tap 0 is turned on at 0.88 of the way from VQ1 to VQ3 (0.21 V below VQ3 at 3.45 V). Its
* gate follows node 0, but the bus lags a clipped node 0 by up to 0.37 V through the switch,
* so a gate at VQ3 gave |Vgd| 1.98 V at 0 dBm. About 5.4 uA flows from VQ3 to VQ1 at code 0.
* R1 feeds the bootstrap MIMs of both halves, so the tap-0 gate settles with 55 ns at tt.
XRD0 OUT0 G0 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRE0A G0 D0A VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRE0B D0A D0B VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRE0C D0B D0C VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRE0D D0C VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=76

* DECOUPLED VQ1 FOR NODE BIAS AND SWITCH P-WELLS
XCQ1 VQ1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCQ2 VQ1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LADDER, P SIDE
* unit C is a 12 x 12 um MIM (about 300 fF), each unit its own instance. The drawn array puts
* about 36 fF of bottom plates and wiring on every node, so the shunt units are 11 um (11.25 um
* at node 5) to keep 2C at each node. The termination is 12.9 um because the off switches'
* coupling to the bus lifts the code-5 output, most at fast_hot; see the layout note.
XCXUP INUP N0P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCXLP INLP N0P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS0AP N0P N1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS0BP N0P N1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS1AP N1P N2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS1BP N1P N2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS2AP N2P N3P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS2BP N2P N3P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS3AP N3P N4P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS3BP N3P N4P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS4AP N4P N5P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS4BP N4P N5P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCP1P N1P VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP2P N2P VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP3P N3P VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP4P N4P VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP5P N5P VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCTP N5P VSS sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
* node bias: 100 kohm against 2C plus the load keeps R_b(2C + C_load) under 90 ns
XRB0P N0P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB1P N1P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB2P N2P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB3P N3P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB4P N4P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB5P N5P VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
* tap switches: 4 um keeps off-state coupling to the bus near 1 fF; the on-resistance is common to every code
* bootstrap: about 86 kohm (two 49 um fingers) into a 12 x 12 um MIM gives tau of 28 ns at tt, so the
* gate tracks its channel within 4 % at 170 MHz and settles well inside the 225 ns search wait.
* 220 kohm into an 8 x 8 um MIM (tau near 30 ns) pulled step 5 down to 5.63 dB at fast_hot.
XMT0P OUTP GS0P N0P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG0P G0 GS0P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB0P GS0P N0P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT1P OUTP GS1P N1P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG1P G1 GS1P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB1P GS1P N1P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT2P OUTP GS2P N2P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG2P G2 GS2P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB2P GS2P N2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT3P OUTP GS3P N3P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG3P G3 GS3P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB3P GS3P N3P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT4P OUTP GS4P N4P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG4P G4 GS4P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB4P GS4P N4P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT5P OUTP GS5P N5P VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG5P G5 GS5P VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB5P GS5P N5P sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* LADDER, N SIDE
* unit C is a 12 x 12 um MIM (about 300 fF), each unit its own instance. The drawn array puts
* about 36 fF of bottom plates and wiring on every node, so the shunt units are 11 um (11.25 um
* at node 5) to keep 2C at each node. The termination is 12.9 um because the off switches'
* coupling to the bus lifts the code-5 output, most at fast_hot; see the layout note.
XCXUN INUN N0N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCXLN INLN N0N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS0AN N0N N1N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS0BN N0N N1N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS1AN N1N N2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS1BN N1N N2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS2AN N2N N3N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS2BN N2N N3N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS3AN N3N N4N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS3BN N3N N4N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS4AN N4N N5N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCS4BN N4N N5N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCP1N N1N VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP2N N2N VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP3N N3N VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP4N N4N VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP5N N5N VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCTN N5N VSS sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
* node bias: 100 kohm against 2C plus the load keeps R_b(2C + C_load) under 90 ns
XRB0N N0N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB1N N1N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB2N N2N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB3N N3N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB4N N4N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB5N N5N VQ1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
* tap switches: 4 um keeps off-state coupling to the bus near 1 fF; the on-resistance is common to every code
* bootstrap: about 86 kohm (two 49 um fingers) into a 12 x 12 um MIM gives tau of 28 ns at tt, so the
* gate tracks its channel within 4 % at 170 MHz and settles well inside the 225 ns search wait.
* 220 kohm into an 8 x 8 um MIM (tau near 30 ns) pulled step 5 down to 5.63 dB at fast_hot.
XMT0N OUTN GS0N N0N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG0N G0 GS0N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB0N GS0N N0N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT1N OUTN GS1N N1N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG1N G1 GS1N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB1N GS1N N1N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT2N OUTN GS2N N2N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG2N G2 GS2N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB2N GS2N N2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT3N OUTN GS3N N3N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG3N G3 GS3N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB3N GS3N N3N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT4N OUTN GS4N N4N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG4N G4 GS4N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB4N GS4N N4N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMT5N OUTN GS5N N5N VQ1 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRG5N G5 GS5N VSS sky130_fd_pr__res_high_po w=0.35 l=93.97
XCB5N GS5N N5N sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends
