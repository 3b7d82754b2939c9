* bluvane_lna1
.subckt bluvane_lna1 INP INN OUTUP OUTUN OUTLP OUTLN VTOP VBOT VMID VDD VSS

* Well junctions are linear estimates (CJ), taken from the kit's parasitic diode models at
* VDD/2 of reverse bias, because those models stall the transient in ngspice.

* The stacks run between VTOP and VBOT, which bluvane_lnareg holds at the supply rails except
* when the core current reaches its cap (cold corners), where both move in by the same amount.
* The output clamps and their replicas stay on VDD and VSS.

* UPPER HALF, P SIDE
* 1.8 mA per stack at tt with about VDD/4 on each gate; LVT because the regular PMOS is nearly
* off at ss, -40 C and 0.79 V. Short channels give the common-source devices, whose noise is
* not cancelled, the most gm for the current.
XMP1P OUTUP GUP VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=10 ad=13 as=13 pd=114 ps=114
CJ1P VTOP VSS 62f ; own n-well on VTOP
* common-gate input device, isolated p-well on its source so VDD/2 of source-bulk bias does not eat its overdrive
XMN2P OUTUP GUP INP INP sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=5.2 as=5.2 pd=41 ps=41
CJ2P INP VDD 59f
* Self-bias. 8 kohm keeps its load and noise small against 1/gm, and with the 4.6 pF
* cross-coupling below its 40 ns lets the gates follow their trip points when the supply ramps
* and when the core's regulators take hold, so that LNA2's outputs and switches stay within
* their windows and ratings.
XRFUP OUTUP GUP VSS sky130_fd_pr__res_high_po w=0.35 l=7.5
* Cross-coupling to the other input doubles the input device gm. At 4.6 pF the gates follow
* the other input by 0.91 to 0.94 at 600 MHz (tt) against their gate and Miller capacitance,
* which lifts both devices' signal current against the common-source device's noise.
XCCUP GUP INN sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* LOWER HALF, P SIDE
* common-gate input device, own n-well on its source
XMP3P OUTLP GLP INP INP sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=10 ad=13 as=13 pd=114 ps=114
CJ3P INP VSS 62f
XMN4P OUTLP GLP VBOT VBOT sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=5.2 as=5.2 pd=41 ps=41
CJ4P VBOT VDD 59f ; isolated p-well on VBOT
XRFLP OUTLP GLP VSS sky130_fd_pr__res_high_po w=0.35 l=7.5
XCCLP GLP INN sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* UPPER HALF, N SIDE
XMP1N OUTUN GUN VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=10 ad=13 as=13 pd=114 ps=114
CJ1N VTOP VSS 62f
XMN2N OUTUN GUN INN INN sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=5.2 as=5.2 pd=41 ps=41
CJ2N INN VDD 59f
XRFUN OUTUN GUN VSS sky130_fd_pr__res_high_po w=0.35 l=7.5
XCCUN GUN INP sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* LOWER HALF, N SIDE
XMP3N OUTLN GLN INN INN sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=10 ad=13 as=13 pd=114 ps=114
CJ3N INN VSS 62f
XMN4N OUTLN GLN VBOT VBOT sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=4 ad=5.2 as=5.2 pd=41 ps=41
CJ4N VBOT VDD 59f
XRFLN OUTLN GLN VSS sky130_fd_pr__res_high_po w=0.35 l=7.5
XCCLN GLN INP sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* MIDPOINT HOLD
* 24 kohm to VMID: weak against the 37 ohm input, strong against junction leakage
XRHP INP VMID VSS sky130_fd_pr__res_high_po w=0.35 l=22
XRHN INN VMID VSS sky130_fd_pr__res_high_po w=0.35 l=22

* OUTPUT CLAMPS
* At 0 dBm an output that clips towards the pin puts VDD less the pin's low excursion across
* MP1 or MN4. The upper outputs are held at or above about VMID by NMOS followers from VDD
* and the lower ones at or below about VMID by PMOS followers to VSS, so the clamp current
* never passes through the ladder. Each follower has its body on its source and copies a
* replica diode referred to VMID, so the onset tracks the threshold over corners. At rest a
* follower sits about 0.6 V below its onset and is off.
XMCUP VDD VBU OUTUP OUTUP sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=22 ps=22 ; 20 times the replica; twice as wide moved S11 by 0.6 dB
CJCUP OUTUP VDD 15f
XMCUN VDD VBU OUTUN OUTUN sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=22 ps=22 ; matches MCUP
CJCUN OUTUN VDD 15f
XMCLP VSS VBL OUTLP OUTLP sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=32 ps=32 ; twice the NMOS width for a similar current
CJCLP OUTLP VSS 18f
XMCLN VSS VBL OUTLN OUTLN sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=32 ps=32 ; matches MCLP
CJCLN OUTLN VSS 18f

* CLAMP REPLICAS
* The two replica currents enter and leave VMID together, so the ladder carries only their
* difference. Each replica source sits one resistor drop inside VMID, so the followers start
* to conduct 0.16 to 0.23 V before their outputs reach VMID. At ss and -40 C a PMOS follower
* needs some 0.2 V of overdrive for the 1.4 mA of a 0 dBm peak, and an onset at VMID let
* OUTLN reach 1.92 V.
XRRU VDD VBU VSS sky130_fd_pr__res_high_po w=0.35 l=38 ; 41 kohm, 14 to 19 uA, so the followers carry more at a given overdrive
XMRU VBU VBU SRU SRU sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one twentieth of MCUP
XRSU SRU VMID VSS sky130_fd_pr__res_high_po w=0.35 l=11 ; 12 kohm, onset 0.16 V inside VMID at ss and -40 C
CJRU SRU VDD 2f
XCBU VBU VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds VBU against the followers' overlap coupling
XMRL VBL VBL SRL SRL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one twentieth of MCLP
XRSL VMID SRL VSS sky130_fd_pr__res_high_po w=0.35 l=11 ; matches XRSU
CJRL SRL VSS 2f
XRRL VBL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38 ; matches XRRU
XCBL VBL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; as XCBU

* WIRE-LOAD ESTIMATES
Cw1 INP VSS 15f
Cw2 INN VSS 15f
Cw3 OUTUP VSS 10f
Cw4 OUTUN VSS 10f
Cw5 OUTLP VSS 10f
Cw6 OUTLN VSS 10f
.ends
