bluvane calibration
.include build/xschem/bluvane_top.spice
* KLU takes about a quarter off the run
.option klu
.include bench/common/source.sp
.include bench/common/load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/cosim/bluvane_cal_cosim.spice

* SUPPLIES
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}

* PILOT AND REFERENCE
* 40 mV from the generator puts about 20 mV peak across matched pins. The reference tone has
* sources of its own, 100 mV a side through 50 ohm, ten times the matched pin amplitude, so the
* pins' own match error reaches the calibration as it will on a tester. refphase is in degrees,
* and refscale sets the reference off its nominal ratio for the datasheet's level runs.
.param pilot=40m refphase=0 refscale=1
VGP GP SC dc 0 sin(0 {pilot/2} 600e6)
VGN SC GN dc 0 sin(0 {pilot/2} 600e6)
VRP REFPS 0 dc 0 sin(0 {refscale*5*pilot/2} 600e6 0 0 {refphase})
VRN 0 REFNS dc 0 sin(0 {refscale*5*pilot/2} 600e6 0 0 {refphase})
RRP REFPS REFP 50
RRN REFNS REFN 50

* CLOCK, RESET AND START
VCLK CLK 0 pulse(0 {vddd} 12.5n 0.5n 0.5n 12n 25n)
* Trim 8 is held from reset until the first comparator clock, about 310 ns after the start at
* 300 ns, and the gain before the search is read in the 30 periods before that clock. The gain
* still creeps up by about 0.04 dB after it, which an earlier start would add to the first
* decision.
VRST RST_N 0 pwl(0 0 30n 0 30.5n {vddd})
VSTART START 0 pwl(0 0 300n 0 300.5n {vddd} 350n {vddd} 350.5n 0)
VMREQ MODE_REQ 0 {vddd}
VAR0 ATT_REQ0 0 {vddd}
VAR1 ATT_REQ1 0 0
VAR2 ATT_REQ2 0 0
VAR3 ATT_REQ3 0 0
VAR4 ATT_REQ4 0 0
VAR5 ATT_REQ5 0 0

* CALIBRATION LOGIC
Xlogic CLK RST_N START CMPOUT MODE_REQ ATT_REQ0 ATT_REQ1 ATT_REQ2 ATT_REQ3 ATT_REQ4 ATT_REQ5
+ LSEG0 LSEG1 LSEG2 LSEG3 LSEG4 LSEG5 LSEGL0 LSEGL1 LSEGL2 LSEGL3 LSEGL4 LSEGL5 LCMPCLK BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 LMODE LATT0 LATT1 LATT2 LATT3 LATT4 LATT5
+ bluvane_cal_cosim
XBS0 LSEG0 0 0 VDDD VDDD SEG0 sky130_fd_sc_hd__buf_2
XBS1 LSEG1 0 0 VDDD VDDD SEG1 sky130_fd_sc_hd__buf_2
XBS2 LSEG2 0 0 VDDD VDDD SEG2 sky130_fd_sc_hd__buf_2
XBS3 LSEG3 0 0 VDDD VDDD SEG3 sky130_fd_sc_hd__buf_2
XBS4 LSEG4 0 0 VDDD VDDD SEG4 sky130_fd_sc_hd__buf_2
XBS5 LSEG5 0 0 VDDD VDDD SEG5 sky130_fd_sc_hd__buf_2
XBSL0 LSEGL0 0 0 VDDD VDDD SEGL0 sky130_fd_sc_hd__buf_2
XBSL1 LSEGL1 0 0 VDDD VDDD SEGL1 sky130_fd_sc_hd__buf_2
XBSL2 LSEGL2 0 0 VDDD VDDD SEGL2 sky130_fd_sc_hd__buf_2
XBSL3 LSEGL3 0 0 VDDD VDDD SEGL3 sky130_fd_sc_hd__buf_2
XBSL4 LSEGL4 0 0 VDDD VDDD SEGL4 sky130_fd_sc_hd__buf_2
XBSL5 LSEGL5 0 0 VDDD VDDD SEGL5 sky130_fd_sc_hd__buf_2
XBM LMODE 0 0 VDDD VDDD MODE sky130_fd_sc_hd__buf_2
XBA0 LATT0 0 0 VDDD VDDD ATT0 sky130_fd_sc_hd__buf_2
XBA1 LATT1 0 0 VDDD VDDD ATT1 sky130_fd_sc_hd__buf_2
XBA2 LATT2 0 0 VDDD VDDD ATT2 sky130_fd_sc_hd__buf_2
XBA3 LATT3 0 0 VDDD VDDD ATT3 sky130_fd_sc_hd__buf_2
XBA4 LATT4 0 0 VDDD VDDD ATT4 sky130_fd_sc_hd__buf_2
XBA5 LATT5 0 0 VDDD VDDD ATT5 sky130_fd_sc_hd__buf_2
XBC LCMPCLK 0 0 VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2

* CIRCUIT
XDUT INP INN OUTP OUTN REFP REFN SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5 MODE ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 CMPCLK CMPOUT VDD VDDD 0 bluvane_top

.control
save v(start) v(done) v(busy) v(trim0) v(trim1) v(trim2) v(trim3)
* the detectors and the comparator, for their stress figure
save v(inp) v(inn) v(outp) v(outn) v(refp) v(refn) v(cmpclk) v(cmpout) v(vddd) v(xdut.detout) v(xdut.detref) v(xdut.xcomp.an) v(xdut.xcomp.ap) v(xdut.xcomp.clkf) v(xdut.xcomp.dn) v(xdut.xcomp.dp) v(xdut.xcomp.fn) v(xdut.xcomp.fp) v(xdut.xcomp.gn) v(xdut.xcomp.gp) v(xdut.xcomp.ln) v(xdut.xcomp.lp) v(xdut.xcomp.q) v(xdut.xcomp.qb) v(xdut.xcomp.sq) v(xdut.xcomp.sqb) v(xdut.xcomp.st) v(xdut.xcomp.tail) v(xdut.xdetout.an) v(xdut.xdetout.ap) v(xdut.xdetout.hold) v(xdut.xdetref.an) v(xdut.xdetref.ap) v(xdut.xdetref.hold) v(xdut.xdetout.gainp) v(xdut.xdetout.gainn) v(xdut.xdetout.xgain.gp) v(xdut.xdetout.xgain.gn) v(xdut.xdetout.xgain.sp) v(xdut.xdetout.xgain.sn) v(xdut.xdetref.gainp) v(xdut.xdetref.gainn) v(xdut.xdetref.xgain.gp) v(xdut.xdetref.xgain.gn) v(xdut.xdetref.xgain.sp) v(xdut.xdetref.xgain.sn)
* Gear integration, because the trapezoidal rule rings on the comparator's stack nodes and
* adds false overshoot to the stress figure.
option method=gear
* Done comes at about 1463 ns and the final trim is read 150 to 200 ns after it. A 100 ps step
* moved the detector difference by up to 1.4 mV (0.08 dB) and saved no time.
tran 50p 1670n 0 50p
* 0.9 V is mid-rail of VDDD at every corner
meas tran tstart when v(start)=0.9 rise=1
meas tran tdone when v(done)=0.9 rise=1
meas tran tdecide when v(cmpclk)=0.9 rise=1
let first_decision_ns = tdecide*1e9
echo "first_decision_ns = $&first_decision_ns"
let cycles = (tdone - tstart)/25n
echo "cycles = $&cycles"
let trim = (v(trim0) gt 0.9) + 2*(v(trim1) gt 0.9) + 4*(v(trim2) gt 0.9) + 8*(v(trim3) gt 0.9)
meas tran trim_code find trim at=1660n
echo "trim_code = $&trim_code"
let done_ns = tdone*1e9
echo "done_ns = $&done_ns"

set filetype=binary
write cal.raw v(inp) v(inn) v(outp) v(outn) v(refp) v(refn)
write stress.raw v(inp) v(inn) v(outp) v(outn) v(refp) v(refn) v(cmpclk) v(cmpout) v(vddd) v(xdut.detout) v(xdut.detref) v(xdut.xcomp.an) v(xdut.xcomp.ap) v(xdut.xcomp.clkf) v(xdut.xcomp.dn) v(xdut.xcomp.dp) v(xdut.xcomp.fn) v(xdut.xcomp.fp) v(xdut.xcomp.gn) v(xdut.xcomp.gp) v(xdut.xcomp.ln) v(xdut.xcomp.lp) v(xdut.xcomp.q) v(xdut.xcomp.qb) v(xdut.xcomp.sq) v(xdut.xcomp.sqb) v(xdut.xcomp.st) v(xdut.xcomp.tail) v(xdut.xdetout.an) v(xdut.xdetout.ap) v(xdut.xdetout.hold) v(xdut.xdetref.an) v(xdut.xdetref.ap) v(xdut.xdetref.hold) v(xdut.xdetout.gainp) v(xdut.xdetout.gainn) v(xdut.xdetout.xgain.gp) v(xdut.xdetout.xgain.gn) v(xdut.xdetout.xgain.sp) v(xdut.xdetout.xgain.sn) v(xdut.xdetref.gainp) v(xdut.xdetref.gainn) v(xdut.xdetref.xgain.gp) v(xdut.xdetref.xgain.gn) v(xdut.xdetref.xgain.sp) v(xdut.xdetref.xgain.sn)
listing e > listing.txt
.endc
.end
