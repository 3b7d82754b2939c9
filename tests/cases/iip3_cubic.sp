* two tones from a 75 ohm source into cubic and linear behavioural stages
.param pin_dbm=-30
.param amp={sqrt(8*75*pwr(10, (pin_dbm-30)/10))}
.param a1=8 a3=50

Vtone1 s m sin(0 {amp} 400e6)
Vtone2 m 0 sin(0 {amp} 500e6)
Rsource s x 75
Rterm x 0 75

Bexpand ypos 0 V = a1*v(x) + a3*v(x)*v(x)*v(x)
Bcompress yneg 0 V = a1*v(x) - a3*v(x)*v(x)*v(x)
Blinear ylin 0 V = a1*v(x)
Rpos ypos 0 1k
Rneg yneg 0 1k
Rlin ylin 0 1k

.control
set num_threads=1
set filetype=binary
tran 2p 40n 0 2p
write iip3.raw v(x) v(ypos) v(yneg) v(ylin)
set appendwrite
alterparam pin_dbm=-35
reset
tran 2p 40n 0 2p
write iip3.raw v(x) v(ypos) v(yneg) v(ylin)
alterparam pin_dbm=-40
reset
tran 2p 40n 0 2p
write iip3.raw v(x) v(ypos) v(yneg) v(ylin)
.endc
.end
