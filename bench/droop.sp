bluvane gain droop
.include bench/common/top.sp
.include bench/common/untrimmed.sp
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VGP GP SC dc 0 ac 0.5
VGN SC GN dc 0 ac 0.5
.control
ac lin 57 470e6 750e6
let g = db(v(outp,outn)/v(inp,inn))
meas ac gmax max g
meas ac gmin min g
let droop = gmax - gmin
echo "droop_db = $&droop"

* GAIN AGAINST FREQUENCY BY ATTENUATOR CODE, FOR THE DATASHEET
set filetype=binary
ac lin 70 170e6 860e6
write gain_code0.raw v(outp) v(outn) v(inp) v(inn)
alterparam att0=0
alterparam att1=1
reset
ac lin 70 170e6 860e6
write gain_code1.raw v(outp) v(outn) v(inp) v(inn)
alterparam att1=0
alterparam att2=1
reset
ac lin 70 170e6 860e6
write gain_code2.raw v(outp) v(outn) v(inp) v(inn)
alterparam att2=0
alterparam att3=1
reset
ac lin 70 170e6 860e6
write gain_code3.raw v(outp) v(outn) v(inp) v(inn)
alterparam att3=0
alterparam att4=1
reset
ac lin 70 170e6 860e6
write gain_code4.raw v(outp) v(outn) v(inp) v(inn)
alterparam att4=0
alterparam att5=1
reset
ac lin 70 170e6 860e6
write gain_code5.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
