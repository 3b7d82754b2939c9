v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bluvane_lnaref"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -70 65 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=out}
L 4 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDDD dir=in}
L 4 -100 20 -80 20 {}
T {VDDD} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=in}
L 4 80 0 100 0 {}
T {VSS} 75 -6 0 1 0.15 0.15 {}
