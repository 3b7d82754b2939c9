bluvane attenuator steps
.include bench/common/top.sp
.include bench/common/untrimmed.sp
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VGP GP SC dc 0 ac 0.5
VGN SC GN dc 0 ac 0.5
* KLU is selected because the default Sparse solver put code 4 of the extracted attenuator
* 0.17 dB off at fast_hot, and agreed with KLU only once gmin was raised to 1e-9.
.option klu

.control
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g0 = "$&g"
let t = db(v(outp,outn)/v(xdut.u2p,xdut.u2n))
echo "code0_transfer_db = $&t"
alterparam att0=0
alterparam att1=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g1 = "$&g"
alterparam att1=0
alterparam att2=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g2 = "$&g"
alterparam att2=0
alterparam att3=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g3 = "$&g"
alterparam att3=0
alterparam att4=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g4 = "$&g"
alterparam att4=0
alterparam att5=1
reset
ac lin 1 600e6 600e6
let g = db(v(outp,outn)/v(inp,inn))
set g5 = "$&g"
let s1 = $g0 - $g1
let s2 = $g1 - $g2
let s3 = $g2 - $g3
let s4 = $g3 - $g4
let s5 = $g4 - $g5
echo "gain_code0_db = $g0"
echo "step1_db = $&s1"
echo "step2_db = $&s2"
echo "step3_db = $&s3"
echo "step4_db = $&s4"
echo "step5_db = $&s5"
.endc
.end
