bluvane attenuator alone, steps at 600 MHz
* LNA2's outputs as the source: 600 MHz output impedance of the upper and lower pairs at tt,
* taken from the whole circuit with the attenuator removed (172 and 207 ohm differential)
* into the mixer-driver load. Logic inputs come through kit buffers on VDDD.
.include bench/common/load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param att0=1 att1=0 att2=0 att3=0 att4=0 att5=0

XDUT UP UN LP LN OUTP OUTN ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 VQ1 VMID VQ3 VDDD 0 bluvane_atten

* SUPPLIES
VDDD VDDD 0 {vddd}
VQ1 VQ1 0 {vdd/4}
VMID VMID 0 {vdd/2}
VQ3 VQ3 0 {3*vdd/4}

* LNA2 OUTPUTS, DIFFERENTIAL, EACH HALF AT ITS QUARTER POINT
VSUP SUP 0 dc {3*vdd/4} ac 0.5
VSUN SUN 0 dc {3*vdd/4} ac -0.5
VSLP SLP 0 dc {vdd/4} ac 0.5
VSLN SLN 0 dc {vdd/4} ac -0.5
RUP SUP UP 86
RUN SUN UN 86
RLP SLP LP 103
RLN SLN LN 103

* CODE INPUTS
RHATT0 VDDD DATT0 {1 + 1e9*(1 - att0)}
RLATT0 DATT0 0 {1 + 1e9*att0}
XBA0 DATT0 0 0 VDDD VDDD ATT0 sky130_fd_sc_hd__buf_2
RHATT1 VDDD DATT1 {1 + 1e9*(1 - att1)}
RLATT1 DATT1 0 {1 + 1e9*att1}
XBA1 DATT1 0 0 VDDD VDDD ATT1 sky130_fd_sc_hd__buf_2
RHATT2 VDDD DATT2 {1 + 1e9*(1 - att2)}
RLATT2 DATT2 0 {1 + 1e9*att2}
XBA2 DATT2 0 0 VDDD VDDD ATT2 sky130_fd_sc_hd__buf_2
RHATT3 VDDD DATT3 {1 + 1e9*(1 - att3)}
RLATT3 DATT3 0 {1 + 1e9*att3}
XBA3 DATT3 0 0 VDDD VDDD ATT3 sky130_fd_sc_hd__buf_2
RHATT4 VDDD DATT4 {1 + 1e9*(1 - att4)}
RLATT4 DATT4 0 {1 + 1e9*att4}
XBA4 DATT4 0 0 VDDD VDDD ATT4 sky130_fd_sc_hd__buf_2
RHATT5 VDDD DATT5 {1 + 1e9*(1 - att5)}
RLATT5 DATT5 0 {1 + 1e9*att5}
XBA5 DATT5 0 0 VDDD VDDD ATT5 sky130_fd_sc_hd__buf_2

* KLU is selected because the default Sparse solver put code 4 of the extracted attenuator
* 0.17 dB off at fast_hot, and agreed with KLU only once gmin was raised to 1e-9.
.option klu

.control
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g0 = "$&g"
echo "code0_transfer_db = $&g"
alterparam att0=0
alterparam att1=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g1 = "$&g"
alterparam att1=0
alterparam att2=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g2 = "$&g"
alterparam att2=0
alterparam att3=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g3 = "$&g"
alterparam att3=0
alterparam att4=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g4 = "$&g"
alterparam att4=0
alterparam att5=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn))
set g5 = "$&g"
let s1 = $g0 - $g1
let s2 = $g1 - $g2
let s3 = $g2 - $g3
let s4 = $g3 - $g4
let s5 = $g4 - $g5
echo "step1_db = $&s1"
echo "step2_db = $&s2"
echo "step3_db = $&s3"
echo "step4_db = $&s4"
echo "step5_db = $&s5"
.endc
.end
