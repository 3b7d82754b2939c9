.subckt bluvane_lnareg IREF VTOP VBOT VQ1 VMID VQ3 VDD VSS

* Well junctions are linear estimates (CJ), as in bluvane_lna1. NMOS mirrors use 1 um by 1 um
* units (I_ref/4 each) and every VQ1 cascode carries its units at 3 um of width per unit, so all
* mirror drains sit at the same voltage as the reference diode's.

* REFERENCE MIRROR
XMREF NREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; four units
XMREFC IREF VQ1 NREF VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 3 um per unit
* While VDD is down, VQ1 holds XMREFC off and I_ref would drive IREF far above the mirror
* gates' rating, and the low-pass below would hold that level into the next VDD ramp. XMREFB
* then takes it to VSS with IREF no higher than in operation (0.64 V at slow_cold, 0.33 V at
* fast_hot); in operation its gate is 0.2 V above its source and it is off.
XMREFB VSS VQ1 IREF IREF sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; wide, so it takes I_ref at a low Vsg
CJREFB IREF VSS 5f
* The reference's start-up burst (up to ten times I_ref for 100 ns) would reach every sink and
* the replica; the mirror gates sit behind a 1 us low-pass, which carries no DC current. A longer one keeps
* the loops unbiased for longer after power-up.
XRIF IREF IRF VSS sky130_fd_pr__res_high_po w=0.35 l=480 ; 0.5 Mohm
XCIF IRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 2 pF, 1 us with XRIF
XMBN1 PB1 IRF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 ; two units, so PB settles within the 1 us ramp
XMBN2 PB2 VQ1 PB1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; 3 um per unit
XMBN3 PB3 VMID PB2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; as XMBN2
XMBN4 PB VQ3 PB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regular and narrow: PB3 stays near VMID
XMBP2 PB VQ3 PB4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=31.74 ps=31.74 ; wide: leaves XMBP1 0.2 V of VDD/4 at ss, -40 C
* When VDD ramps down the NMOS chain pulls PB below what XMBP1 can follow; XMKB holds PB within
* VDD/4 and a threshold of VDD. In operation it is 0.4 V short of conducting.
XMKB VDD VQ3 PB PB sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum useful size
CJKB PB VDD 4f
XMBP1 PB4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; two PMOS units, W/L 2 for a small Vdsat

* REPLICA AND ITS SINK
* A copy of the first stage's upper inverter whose NMOS source, SENSE, is held at VDD/2 by the
* upper loop while the sink draws I_rep = 3.75 I_ref through it. Narrow nfet_01v8_lvt devices
* are far weaker than the core's 7.5 um fingers in the models and drift with temperature, so
* the widths and the NMOS length were fitted to the whole core at the corners where the cap
* binds (core over replica current 166 to 171 there) instead of scaling the core.
XMRP DR DR VTOP VTOP sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; core length
CJRP VTOP VSS 10f
XMRN DR DR SENSE SENSE sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.22 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; fitted, see above
CJRN SENSE VDD 8f
XMSR3 SENSE VMID SR2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5 ; keeps SR2 below VMID
XMSR2 SR2 VQ1 SR1 VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 nf=15 ad=6.5 as=6.9 pd=50 ps=53 ; 3 um per unit
XMSR1 SR1 IRF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=15 ad=2.32 as=2.46 pd=19.7 ps=20.9 ; 15 units: a cap of 630 I_ref over 168

* UPPER AMPLIFIER
XMTU TU PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; tail, two units
* Without bias TU would sink towards VMID and leave XMTU with up to 2.3 V; XMKT holds it within
* VDD/4 and a threshold of VDD.
XMKT VDD VQ3 TU TU sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off by 0.5 V in operation
CJKT TU VDD 4f
XMIU1 AU SENSE TU TU sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regular: its Vsg clears the loads at every corner
XMIU2 BU HALF TU TU sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMIU1
CJIU TU VSS 20f
XMLU1 AU AU VMID VMID sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long for a flat mirror
XMLU2 BU BU VMID VMID sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matches XMLU1
XMDU GTOP AU VMID VMID sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; four times XMLU1: balances XMPU
CJLU VMID VDD 70f
XMPU GTOP PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=4.64 pd=25.74 ps=25.74 ; four units, twice the tail

* START-UP PULL-DOWN
* While the replica is starved (VTOP low after power-up) SENSE falls 0.45 V below VMID and this
* chain pulls GTOP down with up to the sink current, far faster than the amplifier can.
XMKU1 YU VMID SENSE SENSE sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum useful size
CJKU SENSE VDD 4f
XMKU2 XU VQ3 YU VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMKU1
XMKU3 XU VMID GTOP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stops the pull at VMID + |Vtp|
XMKU4 YU YU VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drains YU when VDD ramps down

* PASSES ON WITHOUT REFERENCE CURRENT
* Without I_ref both passes are turned on so the core sees full rails, as it did before this
* block existed; left off, the core drains the rails and its nodes swing far on the way back.
XMGD VMID TU GTOP GTOP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls GTOP to TU + |Vtp| when TU drops
CJGD GTOP VSS 4f
XRX VDD X0 VSS sky130_fd_pr__res_high_po w=0.35 l=960 ; 1 Mohm, 1 uA
XMX3 X1 VMID X0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VMID cascode
XMX4 X VQ1 X1 X1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VQ1 cascode
CJX1 X1 VSS 3f
XMX1 X IRF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; two units outrun XRX at every corner
XMX5 X X X5 X5 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two diodes hold X near 1.4 V without I_ref
CJX5 X5 VDD 3f
XMX6 X5 X5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMX5
XMDL9 VMID VMID XD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps XD a threshold below VMID
XMDL0 XD X GBOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower, GBOT about 0.9 V without I_ref

* UPPER PASS DEVICE AND DECOUPLING
XMPASSU VTOP GTOP VDD VDD sky130_fd_pr__pfet_01v8 w=6500 l=0.15 nf=650 ad=942.5 as=942.5 pd=6689 ps=6689 ; 9.4 mV at 13 mA, ss, -40 C, 3.15 V
* While VDD ramps, the pass's gate capacitance to VDD would carry GTOP up with VDD and hold the
* pass off until the amplifier wakes; VTOP then lagged VDD and snapped up at the ramp's end
* faster than the lower loop could follow, which kicked VMID. XCGU shares GTOP's coupling so that
* the pass opens with the ramp. With VDDD off nothing drives GTOP, and the pass then keeps at
* most 1.44 V of Vsg (ramp bench, slow_cold); twice this capacitor left 1.92 V.
XCGU GTOP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 ; 3.8 pF, about 0.6 of the pass's gate capacitance
XCDU VTOP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 ; 60 pF

* RAIL CENTRE AND HALF SUPPLY
* Both loops refer to HALF rather than VMID: the ladder's loads pull VMID off VDD/2 by up to
* 50 mV, and a replica referred to VMID then misjudges the core current by up to 4 %. HALF
* sits 0.2 % below VDD/2 (481 against 479), so in dropout the lower loop asks for a VBOT a few
* mV below the symmetric one and turns its pass fully on.
XRMU VTOP CENTRE VSS sky130_fd_pr__res_high_po w=0.35 l=480 ; 0.5 Mohm, 3 uA
XRML CENTRE VBOT VSS sky130_fd_pr__res_high_po w=0.35 l=480 ; matches XRMU
XRHU VDD HALF VSS sky130_fd_pr__res_high_po w=0.35 l=481 ; same geometry and voltages as XRMU
XRHL HALF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=479 ; as XRML

* LOWER AMPLIFIER
XMTL1 TL1 IRF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; tail, two units
XMTL2 TL VQ1 TL1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 3 um per unit
XMIL1 AL CENTRE TL VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, long, on VSS: Vgs clears the loads
XMIL2 BL HALF TL VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMIL1
XMLL1 AL AL VMID VMID sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; wide: low Vsg at ss, -40 C
XMLL2 BL BL VMID VMID sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; matches XMLL1
XMDL GBOT AL VMID VMID sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=36.6 ps=45.8 ; twice XMLL1
XMCL CL BL VMID VMID sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=36.6 ps=45.8 ; twice XMLL2
CJLL VMID VSS 170f
* The VQ1 cascodes hold both mirror drains at one voltage. Without them GBOT's level in dropout
* gave a 2 mV offset, which put VBOT 4 mV above the symmetric value.
XMEL1 CL1 CL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; long for a flat mirror
XMEL2 GL1 CL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; matches XMEL1
XMEL3 CL VQ1 CL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; cascode
XMEL4 GBOT VQ1 GL1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matches XMEL3

* LOWER PASS DEVICE AND DECOUPLING
XMPASSL VBOT GBOT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2500 l=0.15 nf=250 ad=362.5 as=362.5 pd=2572 ps=2572 ; stronger than XMPASSU, so the loop sets VBOT in dropout
* XCGL lifts GBOT with VMID during a ramp, so the lower pass opens with the supply before its
* amplifier can drive it.
XCGL GBOT VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 ; 3.8 pF, about the pass's gate capacitance
XCDL VBOT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 ; 60 pF

* WIRE-LOAD ESTIMATES
* The 5 fF on CL1 and GL1 also keep ngspice from showing a false 2 V spike on GL1 when I_ref
* comes up.
Cw1 NREF VSS 2f
Cw2 PB1 VSS 2f
Cw3 PB2 VSS 2f
Cw4 PB3 VSS 2f
Cw5 PB VSS 5f
Cw6 PB4 VSS 2f
Cw7 DR VSS 2f
Cw8 SENSE VSS 5f
Cw9 SR1 VSS 2f
Cw10 SR2 VSS 2f
Cw11 TU VSS 2f
Cw12 AU VSS 2f
Cw13 BU VSS 2f
Cw14 YU VSS 2f
Cw15 XU VSS 2f
Cw16 X VSS 2f
Cw17 X0 VSS 2f
Cw18 X1 VSS 2f
Cw19 XD VSS 2f
Cw20 HALF VSS 5f
Cw21 CENTRE VSS 5f
Cw22 TL VSS 2f
Cw23 TL1 VSS 2f
Cw24 AL VSS 2f
Cw25 BL VSS 2f
Cw26 CL VSS 5f
Cw27 CL1 VSS 5f
Cw28 GL1 VSS 5f
.ends
