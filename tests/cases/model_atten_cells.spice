* extracted attenuator stand-in with one capacitor of each kind the model sorts
.subckt bluvane_atten INUP INUN INLP INLN OUTP OUTN ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 VQ1 VMID VQ3 VDDD VSS
X3 n2p gs2p OUTP VQ1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X59 n0p gs0p OUTP VQ1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X60 INUP n0p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 n0p VSS 10f
Cw1 n0p n1p 3e-15
Cw2 n1p n0p 2e-15
Cw3 INUP n0p 2f
Cw4 gs2p VSS 4f
Cw5 gs2p n2p 13f
Cw6 OUTP VQ1 5f
Cw7 INLP VSS 7f
Cw8 n3p n5p 1f
Cw9 INLN n0n 9f
Cw10 OUTP n3p 0.4f
.ends
* a second cell, whose capacitors are not the attenuator's
.subckt other A B
Cw0 n0p VSS 1p
.ends
