v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bluvane_lna2"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 440 80 440 {}
L 4 -80 -20 -80 440 {}
L 4 80 -20 80 440 {}
T {@symname} -70 445 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INUP dir=in}
L 4 -100 0 -80 0 {}
T {INUP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INUN dir=in}
L 4 -100 20 -80 20 {}
T {INUN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INLP dir=in}
L 4 -100 40 -80 40 {}
T {INLP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=INLN dir=in}
L 4 -100 60 -80 60 {}
T {INLN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTUP dir=out}
L 4 -100 80 -80 80 {}
T {OUTUP} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OUTUN dir=out}
L 4 -100 100 -80 100 {}
T {OUTUN} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=OUTLP dir=out}
L 4 -100 120 -80 120 {}
T {OUTLP} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=OUTLN dir=out}
L 4 -100 140 -80 140 {}
T {OUTLN} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=MODEN dir=in}
L 4 -100 160 -80 160 {}
T {MODEN} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=MODEP dir=in}
L 4 -100 180 -80 180 {}
T {MODEP} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SEGN0 dir=in}
L 4 -100 200 -80 200 {}
T {SEGN0} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SEGN1 dir=in}
L 4 -100 220 -80 220 {}
T {SEGN1} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=SEGN2 dir=in}
L 4 -100 240 -80 240 {}
T {SEGN2} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=SEGN3 dir=in}
L 4 -100 260 -80 260 {}
T {SEGN3} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=SEGN4 dir=in}
L 4 -100 280 -80 280 {}
T {SEGN4} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=SEGN5 dir=in}
L 4 -100 300 -80 300 {}
T {SEGN5} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=SEGP0 dir=in}
L 4 -100 320 -80 320 {}
T {SEGP0} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=SEGP1 dir=in}
L 4 -100 340 -80 340 {}
T {SEGP1} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=SEGP2 dir=in}
L 4 -100 360 -80 360 {}
T {SEGP2} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=SEGP3 dir=in}
L 4 -100 380 -80 380 {}
T {SEGP3} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=SEGP4 dir=in}
L 4 -100 400 -80 400 {}
T {SEGP4} -75 394 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=SEGP5 dir=in}
L 4 80 0 100 0 {}
T {SEGP5} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=SEGLN0 dir=in}
L 4 80 20 100 20 {}
T {SEGLN0} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=SEGLN1 dir=in}
L 4 80 40 100 40 {}
T {SEGLN1} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=SEGLN2 dir=in}
L 4 80 60 100 60 {}
T {SEGLN2} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=SEGLN3 dir=in}
L 4 80 80 100 80 {}
T {SEGLN3} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=SEGLN4 dir=in}
L 4 80 100 100 100 {}
T {SEGLN4} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=SEGLN5 dir=in}
L 4 80 120 100 120 {}
T {SEGLN5} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=SEGLP0 dir=in}
L 4 80 140 100 140 {}
T {SEGLP0} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=SEGLP1 dir=in}
L 4 80 160 100 160 {}
T {SEGLP1} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=SEGLP2 dir=in}
L 4 80 180 100 180 {}
T {SEGLP2} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=SEGLP3 dir=in}
L 4 80 200 100 200 {}
T {SEGLP3} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=SEGLP4 dir=in}
L 4 80 220 100 220 {}
T {SEGLP4} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=SEGLP5 dir=in}
L 4 80 240 100 240 {}
T {SEGLP5} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=VTOP dir=in}
L 4 80 260 100 260 {}
T {VTOP} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=VBOT dir=in}
L 4 80 280 100 280 {}
T {VBOT} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=VQ1 dir=inout}
L 4 80 300 100 300 {}
T {VQ1} 75 294 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=VMID dir=inout}
L 4 80 320 100 320 {}
T {VMID} 75 314 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=VQ3 dir=inout}
L 4 80 340 100 340 {}
T {VQ3} 75 334 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=VDD dir=in}
L 4 80 360 100 360 {}
T {VDD} 75 354 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=VSS dir=in}
L 4 80 380 100 380 {}
T {VSS} 75 374 0 1 0.15 0.15 {}
