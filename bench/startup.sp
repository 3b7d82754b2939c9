bluvane start-up
.include bench/common/top.sp
.include bench/common/untrimmed.sp

* SUPPLIES
* VDD and VDDD ramp from 0 together in 1 us, so that the first stage's current reference on
* VDDD starts with the rest
VDD VDD 0 pwl(0 0 1u {vdd})
VDDD VDDD 0 pwl(0 0 1u {vddd})
VGP GP SC 0
VGN SC GN 0

.control
save v(vdd) v(vddd) v(xdut.vtop) v(xdut.vbot) v(inp) v(inn) v(xdut.xlna2.mid) v(xdut.u1p) v(xdut.u1n) v(xdut.l1p) v(xdut.l1n) v(xdut.u2p) v(xdut.u2n) v(xdut.l2p) v(xdut.l2n)
tran 5n 8u uic
set filetype=binary
write startup.raw v(vdd) v(vddd) v(xdut.vtop) v(xdut.vbot) v(inp) v(inn) v(xdut.xlna2.mid) v(xdut.u1p) v(xdut.u1n) v(xdut.l1p) v(xdut.l1n) v(xdut.u2p) v(xdut.u2n) v(xdut.l2p) v(xdut.l2n)
.endc
.end
