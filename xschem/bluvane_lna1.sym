v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bluvane_lna1"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
T {@symname} -70 145 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTUP dir=out}
L 4 -100 40 -80 40 {}
T {OUTUP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTUN dir=out}
L 4 -100 60 -80 60 {}
T {OUTUN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTLP dir=out}
L 4 -100 80 -80 80 {}
T {OUTLP} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OUTLN dir=out}
L 4 -100 100 -80 100 {}
T {OUTLN} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VTOP dir=in}
L 4 80 0 100 0 {}
T {VTOP} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VBOT dir=in}
L 4 80 20 100 20 {}
T {VBOT} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VMID dir=out}
L 4 80 40 100 40 {}
T {VMID} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=in}
L 4 80 60 100 60 {}
T {VDD} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=in}
L 4 80 80 100 80 {}
T {VSS} 75 74 0 1 0.15 0.15 {}
