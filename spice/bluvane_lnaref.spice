* bluvane_lnaref
.subckt bluvane_lnaref IREF VDDD VSS

* Every PMOS is LVT because the regular PMOS needs about 1.25 V of Vsg at ss, -40 C, which leaves
* no room below it at VDDD = 1.75 V.

* PTAT CORE
* Ip = n*UT*ln(8)/RB, about 10 uA at tt, 27 C
XMB1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16 ; W/L 40 keeps it in weak inversion, 160 um2 for 0.27 mV of offset
XMB2 DC NG NS VSS sky130_fd_pr__nfet_01v8 w=640 l=2 nf=32 ad=92.8 as=92.8 pd=649.3 ps=649.3 ; 8 x MB1, 32 fingers of 20 um
XMB5 PD VCN DC VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; cascode, keeps MB2 DIBL out of the supply rejection
XRB NS VSS VSS sky130_fd_pr__res_high_po w=6 l=125 ; about 6.8 kohm, 750 um2 keeps its mismatch at 0.1 %
XMB3 PD PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; W/L 1 for 0.35 V of overdrive, area limited by start-up time
XMB4 NG PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; matches MB3

* CASCODE BIAS
XMV1 VCN PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; Ip/10
XMV2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong inversion, VCN about 0.85 V

* START-UP
* MS3 pulls PD to ground until MS2, a half-size copy of MB1, outsinks the pull-up
XMS1 SU VSS VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 to 2 uA of pull-up, L at the kit's 20 um limit
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; two MB1 fingers, sinks Ip/2 once running
XMS3 PD SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong enough to turn every mirror fully on

* CTAT BRANCH
* Ic = Vgs(MC2)/RC, about 3.7 uA, and I0 = 0.15 Ip + 2 Ic
XMC1 CD PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; Ip/5 bias for MC2
XMC2 CD CG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=23.2 pd=162.3 ps=162.3 ; low current density for a steep Vgs slope and CG under 0.55 V
XCCD CD VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; about 2 pF, dominant pole of the CTAT loop, whose unity gain it holds at 2 to 5 MHz, under the pole at CG
XMC3 CQ CD CG VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; follower, LVT for drain room below CQ
XRC CG VSS VSS sky130_fd_pr__res_high_po w=1 l=375 ; about 120 kohm
XMC4 CQ CQ VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=12 nf=2 ad=1.087 as=1.087 pd=8.08 ps=8.08 ; W/L 0.6 for 0.45 V of overdrive

* TRANSLINEAR LOOP
* Vgs(MT1) + Vgs(MT2) = Vgs(MT3) + Vgs(MT4). MT2 and MT3 sit in isolated p-wells tied to their
* sources, so the loop has no body effect and the threshold of all four cancels.
XMT0 A2 PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; Ip copy, matches MB3
XMT1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 ; W/L 213 for weak inversion, 480 um2 for 0.15 mV
XMT2 A2 A2 A A sky130_fd_pr__nfet_01v8 w=320 l=1.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 ; matches MT1
CJA A VDDD 446f ; p-well of MT2 to deep n-well, linear estimate
XMX1 XD PD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=12 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 0.15 Ip into I0
XMX2 XD CQ VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=15 l=12 nf=4 ad=2.175 as=2.175 pd=16.16 ps=16.16 ; 2 Ic into I0, twice MC4
* MX4 closes a flipped-follower loop around MT3, so MT3 carries exactly I0 and its drain stays
* at Vgs(MX4), away from VDDD, which keeps MT3 DIBL out of the supply rejection
XMT3 XD A2 X X sky130_fd_pr__nfet_01v8 w=320 l=1.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 ; matches MT1
CJX X VDDD 446f ; p-well of MT3 to deep n-well, linear estimate
XMX4 X XD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L 0.5 puts XD near 0.95 V
XCXD XD VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; about 2 pF, dominant pole of the follower loop, whose unity gain it holds at 2 to 5 MHz, under the pole at X; 3 pF would slow I_ref's start by 0.5 us
XMT4 OC X VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1.5 nf=16 ad=46.4 as=46.4 pd=324.6 ps=324.6 ; matches MT1
XMT6 OD VCN OC VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; cascode

* OUTPUT
* 9:8 trims the loop current to 10 uA
XMO1 OD OD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=36 l=12 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; 430 um2, W/L 3 keeps MO2 out of triode at ff, 105 C
XMO2 IREF OD VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=32 l=12 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 8 of the 9 MO1 fingers
XCIR IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 2 pF, holds IREF when OD slews at start-up
.ends
