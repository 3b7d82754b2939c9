v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bluvane_lnareg"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -70 105 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
L 4 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VTOP dir=out}
L 4 -100 20 -80 20 {}
T {VTOP} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBOT dir=out}
L 4 -100 40 -80 40 {}
T {VBOT} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VQ1 dir=in}
L 4 -100 60 -80 60 {}
T {VQ1} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VMID dir=in}
L 4 80 0 100 0 {}
T {VMID} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VQ3 dir=in}
L 4 80 20 100 20 {}
T {VQ3} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=in}
L 4 80 40 100 40 {}
T {VDD} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=in}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.15 0.15 {}
