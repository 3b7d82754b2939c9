* bluvane_lvlshift
.subckt bluvane_lvlshift IN OUT OUTB VDDD VQ1 VMID VQ3 VSS

* INPUT FILTER AND INVERTER
* A lightly loaded buf_2 overshoots its rail by about 0.1 V on a falling input. The series
* resistor and the gate load round off that spike and slow the edge into the inverter, which
* would otherwise kick INB above VDDD through its own gate-drain capacitance.
XRIN IN INF VSS sky130_fd_pr__res_high_po w=0.35 l=88 ; about 100 kohm, 0.5 ns with the gates below
XMI1 INB INF VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 ; twice the NMOS for a centred trip point
XMI2 INB INF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; small next to its load, for little kick

* PULL-DOWN LEGS
* The cascode NMOS gates sit on VMID rather than VDDD, because VDD can rise while VDDD is
* still off. The LVT PMOS cascodes stop the legs pulling a latch node much below VQ1 +
* |Vtp|, and their wells sit on the latch nodes to keep that threshold free of body effect.
XMN1 FOOT INF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; sets the pull-down current
XMN2 CASC VMID FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; wider than MN1 so CASC follows FOOT
XMP3 CASC VQ1 LATCH LATCH sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1 ; weakest of the leg, wide to beat MP4 near its clamp
XMN1B FOOTB INB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MN1
XMN2B CASCB VMID FOOTB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; matches MN2
XMP3B CASCB VQ1 LATCHB LATCHB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1 ; matches MP3

* FOOT LEAKERS
* In a leg that is off, MN1 is off and MN2 cuts off once FOOT nears VMID less a threshold, so
* only leakage held FOOT: at ss and -40 C less than the simulator's gmin, and the whole
* circuit's operating point failed in some gain states. Each leaker is on while its leg is off
* and pulls FOOT up from VMID until it reaches VDDD less a threshold (1.19 V at slow_cold,
* about where leakage left it). It turns off as its leg turns on and adds no static current.
XMLK VMID INB FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; narrow and long, a leak path and no load on the leg
XMLKB VMID INF FOOTB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; matches MLK

* LATCH BETWEEN VQ1 AND VQ3
* A leg can only pull its latch node down to about VQ1 + |Vtp|, which at slow_cold is close
* to the trip point of the opposite half. LVT pull-ups turn on from that level, whereas
* standard ones left the flip at 50 ns there, at the price of about 0.6 uA of leakage at
* fast_hot. The NMOS bodies stay on VSS to avoid a deep n-well, so their gate-to-bulk
* voltage reaches VQ3, but only while the channel is inverted at VQ1.
XMP4 LATCH LATCHB VQ3 VQ3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; minimum LVT, weak against a leg
XMN5 LATCH LATCHB VQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; pulls the last step down to VQ1
XMP4B LATCHB LATCH VQ3 VQ3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; matches MP4
XMN5B LATCHB LATCH VQ1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 ; skewed so OUT powers up at VQ1 with VDDD off

* POWER-UP STATE
* With VDDD off neither leg pulls, and OUT must come up at VQ1. The skew of MN5B sets that on
* a slow ramp, but on a 1 us VDD ramp at ff and -40 C the latch decides while VQ3 is below
* 1.2 V, where the LVT pull-ups lead and the gate load of MN5B held LATCH back, so OUT came up
* at VQ3. The MIMs tie LATCH to VQ3 and LATCHB to VSS while the rails rise.
XCU LATCH VQ3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 10 fF, near the latch node's own load
XCD LATCHB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; matches XCU, so both nodes switch alike

* OUTPUT INVERTERS
XMP6 OUT LATCH VQ3 VQ3 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; a few ns into the 50 kohm gate feed
XMN6 OUT LATCH VQ1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; body effect from VQ1 is covered by 1.6 V of drive
XMP6B OUTB LATCHB VQ3 VQ3 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; matches MP6
XMN6B OUTB LATCHB VQ1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; matches MN6

* WIRE-LOAD ESTIMATES
Cw1 INF VSS 1f ; filter to three gates
Cw2 INB VSS 1f ; input inverter to the second leg
Cw3 LATCH VSS 2f ; cross-coupled latch wiring
Cw4 LATCHB VSS 2f ; cross-coupled latch wiring
Cw5 CASC VSS 1f ; short leg stub
Cw6 CASCB VSS 1f ; short leg stub
Cw7 OUT VSS 3f ; output to the cell edge
Cw8 OUTB VSS 3f ; output to the cell edge
.ends
