v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=REFP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=REFN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=SEG0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SEG1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=SEG2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SEG3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=SEG4}
C {ipin.sym} -400 440 0 0 {name=p12 lab=SEG5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=SEGL0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=SEGL1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=SEGL2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=SEGL3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=SEGL4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=SEGL5}
C {ipin.sym} -400 720 0 0 {name=p19 lab=MODE}
C {ipin.sym} -400 760 0 0 {name=p20 lab=ATT0}
C {ipin.sym} -400 800 0 0 {name=p21 lab=ATT1}
C {ipin.sym} -400 840 0 0 {name=p22 lab=ATT2}
C {ipin.sym} -400 880 0 0 {name=p23 lab=ATT3}
C {ipin.sym} -400 920 0 0 {name=p24 lab=ATT4}
C {ipin.sym} -400 960 0 0 {name=p25 lab=ATT5}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=CMPCLK}
C {opin.sym} -400 1040 0 0 {name=p27 lab=CMPOUT}
C {iopin.sym} -400 1080 0 0 {name=p28 lab=VDD}
C {iopin.sym} -400 1120 0 0 {name=p29 lab=VDDD}
C {iopin.sym} -400 1160 0 0 {name=p30 lab=VSS}
C {bluvane_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -100 0 0 0 {name=l_xbias_VQ1 lab=VQ1}
C {lab_pin.sym} -100 20 0 0 {name=l_xbias_VMID lab=VMID}
C {lab_pin.sym} -100 40 0 0 {name=l_xbias_VQ3 lab=VQ3}
C {lab_pin.sym} 100 0 0 1 {name=l_xbias_VDD lab=VDD}
C {lab_pin.sym} 100 20 0 1 {name=l_xbias_VSS lab=VSS}
C {bluvane_lna1.sym} 500 0 0 0 {name=xlna1}
C {lab_pin.sym} 400 0 0 0 {name=l_xlna1_INP lab=INP}
C {lab_pin.sym} 400 20 0 0 {name=l_xlna1_INN lab=INN}
C {lab_pin.sym} 400 40 0 0 {name=l_xlna1_OUTUP lab=U1P}
C {lab_pin.sym} 400 60 0 0 {name=l_xlna1_OUTUN lab=U1N}
C {lab_pin.sym} 400 80 0 0 {name=l_xlna1_OUTLP lab=L1P}
C {lab_pin.sym} 400 100 0 0 {name=l_xlna1_OUTLN lab=L1N}
C {lab_pin.sym} 600 0 0 1 {name=l_xlna1_VTOP lab=VTOP}
C {lab_pin.sym} 600 20 0 1 {name=l_xlna1_VBOT lab=VBOT}
C {lab_pin.sym} 600 40 0 1 {name=l_xlna1_VMID lab=VMID}
C {lab_pin.sym} 600 60 0 1 {name=l_xlna1_VDD lab=VDD}
C {lab_pin.sym} 600 80 0 1 {name=l_xlna1_VSS lab=VSS}
C {bluvane_lna2.sym} 1000 0 0 0 {name=xlna2}
C {lab_pin.sym} 900 0 0 0 {name=l_xlna2_INUP lab=U1P}
C {lab_pin.sym} 900 20 0 0 {name=l_xlna2_INUN lab=U1N}
C {lab_pin.sym} 900 40 0 0 {name=l_xlna2_INLP lab=L1P}
C {lab_pin.sym} 900 60 0 0 {name=l_xlna2_INLN lab=L1N}
C {lab_pin.sym} 900 80 0 0 {name=l_xlna2_OUTUP lab=U2P}
C {lab_pin.sym} 900 100 0 0 {name=l_xlna2_OUTUN lab=U2N}
C {lab_pin.sym} 900 120 0 0 {name=l_xlna2_OUTLP lab=L2P}
C {lab_pin.sym} 900 140 0 0 {name=l_xlna2_OUTLN lab=L2N}
C {lab_pin.sym} 900 160 0 0 {name=l_xlna2_MODEN lab=MODEN}
C {lab_pin.sym} 900 180 0 0 {name=l_xlna2_MODEP lab=MODEP}
C {lab_pin.sym} 900 200 0 0 {name=l_xlna2_SEGN0 lab=SEGN0}
C {lab_pin.sym} 900 220 0 0 {name=l_xlna2_SEGN1 lab=SEGN1}
C {lab_pin.sym} 900 240 0 0 {name=l_xlna2_SEGN2 lab=SEGN2}
C {lab_pin.sym} 900 260 0 0 {name=l_xlna2_SEGN3 lab=SEGN3}
C {lab_pin.sym} 900 280 0 0 {name=l_xlna2_SEGN4 lab=SEGN4}
C {lab_pin.sym} 900 300 0 0 {name=l_xlna2_SEGN5 lab=SEGN5}
C {lab_pin.sym} 900 320 0 0 {name=l_xlna2_SEGP0 lab=SEGP0}
C {lab_pin.sym} 900 340 0 0 {name=l_xlna2_SEGP1 lab=SEGP1}
C {lab_pin.sym} 900 360 0 0 {name=l_xlna2_SEGP2 lab=SEGP2}
C {lab_pin.sym} 900 380 0 0 {name=l_xlna2_SEGP3 lab=SEGP3}
C {lab_pin.sym} 900 400 0 0 {name=l_xlna2_SEGP4 lab=SEGP4}
C {lab_pin.sym} 1100 0 0 1 {name=l_xlna2_SEGP5 lab=SEGP5}
C {lab_pin.sym} 1100 20 0 1 {name=l_xlna2_SEGLN0 lab=SEGLN0}
C {lab_pin.sym} 1100 40 0 1 {name=l_xlna2_SEGLN1 lab=SEGLN1}
C {lab_pin.sym} 1100 60 0 1 {name=l_xlna2_SEGLN2 lab=SEGLN2}
C {lab_pin.sym} 1100 80 0 1 {name=l_xlna2_SEGLN3 lab=SEGLN3}
C {lab_pin.sym} 1100 100 0 1 {name=l_xlna2_SEGLN4 lab=SEGLN4}
C {lab_pin.sym} 1100 120 0 1 {name=l_xlna2_SEGLN5 lab=SEGLN5}
C {lab_pin.sym} 1100 140 0 1 {name=l_xlna2_SEGLP0 lab=SEGLP0}
C {lab_pin.sym} 1100 160 0 1 {name=l_xlna2_SEGLP1 lab=SEGLP1}
C {lab_pin.sym} 1100 180 0 1 {name=l_xlna2_SEGLP2 lab=SEGLP2}
C {lab_pin.sym} 1100 200 0 1 {name=l_xlna2_SEGLP3 lab=SEGLP3}
C {lab_pin.sym} 1100 220 0 1 {name=l_xlna2_SEGLP4 lab=SEGLP4}
C {lab_pin.sym} 1100 240 0 1 {name=l_xlna2_SEGLP5 lab=SEGLP5}
C {lab_pin.sym} 1100 260 0 1 {name=l_xlna2_VTOP lab=VTOP}
C {lab_pin.sym} 1100 280 0 1 {name=l_xlna2_VBOT lab=VBOT}
C {lab_pin.sym} 1100 300 0 1 {name=l_xlna2_VQ1 lab=VQ1}
C {lab_pin.sym} 1100 320 0 1 {name=l_xlna2_VMID lab=VMID}
C {lab_pin.sym} 1100 340 0 1 {name=l_xlna2_VQ3 lab=VQ3}
C {lab_pin.sym} 1100 360 0 1 {name=l_xlna2_VDD lab=VDD}
C {lab_pin.sym} 1100 380 0 1 {name=l_xlna2_VSS lab=VSS}
C {bluvane_atten.sym} 1500 0 0 0 {name=xatt}
C {lab_pin.sym} 1400 0 0 0 {name=l_xatt_INUP lab=U2P}
C {lab_pin.sym} 1400 20 0 0 {name=l_xatt_INUN lab=U2N}
C {lab_pin.sym} 1400 40 0 0 {name=l_xatt_INLP lab=L2P}
C {lab_pin.sym} 1400 60 0 0 {name=l_xatt_INLN lab=L2N}
C {lab_pin.sym} 1400 80 0 0 {name=l_xatt_OUTP lab=OUTP}
C {lab_pin.sym} 1400 100 0 0 {name=l_xatt_OUTN lab=OUTN}
C {lab_pin.sym} 1400 120 0 0 {name=l_xatt_ATT0 lab=ATT0}
C {lab_pin.sym} 1400 140 0 0 {name=l_xatt_ATT1 lab=ATT1}
C {lab_pin.sym} 1400 160 0 0 {name=l_xatt_ATT2 lab=ATT2}
C {lab_pin.sym} 1600 0 0 1 {name=l_xatt_ATT3 lab=ATT3}
C {lab_pin.sym} 1600 20 0 1 {name=l_xatt_ATT4 lab=ATT4}
C {lab_pin.sym} 1600 40 0 1 {name=l_xatt_ATT5 lab=ATT5}
C {lab_pin.sym} 1600 60 0 1 {name=l_xatt_VQ1 lab=VQ1}
C {lab_pin.sym} 1600 80 0 1 {name=l_xatt_VMID lab=VMID}
C {lab_pin.sym} 1600 100 0 1 {name=l_xatt_VQ3 lab=VQ3}
C {lab_pin.sym} 1600 120 0 1 {name=l_xatt_VDDD lab=VDDD}
C {lab_pin.sym} 1600 140 0 1 {name=l_xatt_VSS lab=VSS}
C {bluvane_lvlshift.sym} 0 700 0 0 {name=xlsm}
C {lab_pin.sym} -100 700 0 0 {name=l_xlsm_IN lab=MODE}
C {lab_pin.sym} -100 720 0 0 {name=l_xlsm_OUT lab=MODEP}
C {lab_pin.sym} -100 740 0 0 {name=l_xlsm_OUTB lab=MODEN}
C {lab_pin.sym} -100 760 0 0 {name=l_xlsm_VDDD lab=VDDD}
C {lab_pin.sym} 100 700 0 1 {name=l_xlsm_VQ1 lab=VQ1}
C {lab_pin.sym} 100 720 0 1 {name=l_xlsm_VMID lab=VMID}
C {lab_pin.sym} 100 740 0 1 {name=l_xlsm_VQ3 lab=VQ3}
C {lab_pin.sym} 100 760 0 1 {name=l_xlsm_VSS lab=VSS}
C {bluvane_lvlshift.sym} 500 700 0 0 {name=xls0}
C {lab_pin.sym} 400 700 0 0 {name=l_xls0_IN lab=SEG0}
C {lab_pin.sym} 400 720 0 0 {name=l_xls0_OUT lab=SEGN0}
C {lab_pin.sym} 400 740 0 0 {name=l_xls0_OUTB lab=SEGP0}
C {lab_pin.sym} 400 760 0 0 {name=l_xls0_VDDD lab=VDDD}
C {lab_pin.sym} 600 700 0 1 {name=l_xls0_VQ1 lab=VQ1}
C {lab_pin.sym} 600 720 0 1 {name=l_xls0_VMID lab=VMID}
C {lab_pin.sym} 600 740 0 1 {name=l_xls0_VQ3 lab=VQ3}
C {lab_pin.sym} 600 760 0 1 {name=l_xls0_VSS lab=VSS}
C {bluvane_lvlshift.sym} 1000 700 0 0 {name=xls1}
C {lab_pin.sym} 900 700 0 0 {name=l_xls1_IN lab=SEG1}
C {lab_pin.sym} 900 720 0 0 {name=l_xls1_OUT lab=SEGN1}
C {lab_pin.sym} 900 740 0 0 {name=l_xls1_OUTB lab=SEGP1}
C {lab_pin.sym} 900 760 0 0 {name=l_xls1_VDDD lab=VDDD}
C {lab_pin.sym} 1100 700 0 1 {name=l_xls1_VQ1 lab=VQ1}
C {lab_pin.sym} 1100 720 0 1 {name=l_xls1_VMID lab=VMID}
C {lab_pin.sym} 1100 740 0 1 {name=l_xls1_VQ3 lab=VQ3}
C {lab_pin.sym} 1100 760 0 1 {name=l_xls1_VSS lab=VSS}
C {bluvane_lvlshift.sym} 1500 700 0 0 {name=xls2}
C {lab_pin.sym} 1400 700 0 0 {name=l_xls2_IN lab=SEG2}
C {lab_pin.sym} 1400 720 0 0 {name=l_xls2_OUT lab=SEGN2}
C {lab_pin.sym} 1400 740 0 0 {name=l_xls2_OUTB lab=SEGP2}
C {lab_pin.sym} 1400 760 0 0 {name=l_xls2_VDDD lab=VDDD}
C {lab_pin.sym} 1600 700 0 1 {name=l_xls2_VQ1 lab=VQ1}
C {lab_pin.sym} 1600 720 0 1 {name=l_xls2_VMID lab=VMID}
C {lab_pin.sym} 1600 740 0 1 {name=l_xls2_VQ3 lab=VQ3}
C {lab_pin.sym} 1600 760 0 1 {name=l_xls2_VSS lab=VSS}
C {bluvane_lvlshift.sym} 0 1400 0 0 {name=xls3}
C {lab_pin.sym} -100 1400 0 0 {name=l_xls3_IN lab=SEG3}
C {lab_pin.sym} -100 1420 0 0 {name=l_xls3_OUT lab=SEGN3}
C {lab_pin.sym} -100 1440 0 0 {name=l_xls3_OUTB lab=SEGP3}
C {lab_pin.sym} -100 1460 0 0 {name=l_xls3_VDDD lab=VDDD}
C {lab_pin.sym} 100 1400 0 1 {name=l_xls3_VQ1 lab=VQ1}
C {lab_pin.sym} 100 1420 0 1 {name=l_xls3_VMID lab=VMID}
C {lab_pin.sym} 100 1440 0 1 {name=l_xls3_VQ3 lab=VQ3}
C {lab_pin.sym} 100 1460 0 1 {name=l_xls3_VSS lab=VSS}
C {bluvane_lvlshift.sym} 500 1400 0 0 {name=xls4}
C {lab_pin.sym} 400 1400 0 0 {name=l_xls4_IN lab=SEG4}
C {lab_pin.sym} 400 1420 0 0 {name=l_xls4_OUT lab=SEGN4}
C {lab_pin.sym} 400 1440 0 0 {name=l_xls4_OUTB lab=SEGP4}
C {lab_pin.sym} 400 1460 0 0 {name=l_xls4_VDDD lab=VDDD}
C {lab_pin.sym} 600 1400 0 1 {name=l_xls4_VQ1 lab=VQ1}
C {lab_pin.sym} 600 1420 0 1 {name=l_xls4_VMID lab=VMID}
C {lab_pin.sym} 600 1440 0 1 {name=l_xls4_VQ3 lab=VQ3}
C {lab_pin.sym} 600 1460 0 1 {name=l_xls4_VSS lab=VSS}
C {bluvane_lvlshift.sym} 1000 1400 0 0 {name=xls5}
C {lab_pin.sym} 900 1400 0 0 {name=l_xls5_IN lab=SEG5}
C {lab_pin.sym} 900 1420 0 0 {name=l_xls5_OUT lab=SEGN5}
C {lab_pin.sym} 900 1440 0 0 {name=l_xls5_OUTB lab=SEGP5}
C {lab_pin.sym} 900 1460 0 0 {name=l_xls5_VDDD lab=VDDD}
C {lab_pin.sym} 1100 1400 0 1 {name=l_xls5_VQ1 lab=VQ1}
C {lab_pin.sym} 1100 1420 0 1 {name=l_xls5_VMID lab=VMID}
C {lab_pin.sym} 1100 1440 0 1 {name=l_xls5_VQ3 lab=VQ3}
C {lab_pin.sym} 1100 1460 0 1 {name=l_xls5_VSS lab=VSS}
C {bluvane_lvlshift.sym} 0 2800 0 0 {name=xlsl0}
C {lab_pin.sym} -100 2800 0 0 {name=l_xlsl0_IN lab=SEGL0}
C {lab_pin.sym} -100 2820 0 0 {name=l_xlsl0_OUT lab=SEGLN0}
C {lab_pin.sym} -100 2840 0 0 {name=l_xlsl0_OUTB lab=SEGLP0}
C {lab_pin.sym} -100 2860 0 0 {name=l_xlsl0_VDDD lab=VDDD}
C {lab_pin.sym} 100 2800 0 1 {name=l_xlsl0_VQ1 lab=VQ1}
C {lab_pin.sym} 100 2820 0 1 {name=l_xlsl0_VMID lab=VMID}
C {lab_pin.sym} 100 2840 0 1 {name=l_xlsl0_VQ3 lab=VQ3}
C {lab_pin.sym} 100 2860 0 1 {name=l_xlsl0_VSS lab=VSS}
C {bluvane_lvlshift.sym} 500 2800 0 0 {name=xlsl1}
C {lab_pin.sym} 400 2800 0 0 {name=l_xlsl1_IN lab=SEGL1}
C {lab_pin.sym} 400 2820 0 0 {name=l_xlsl1_OUT lab=SEGLN1}
C {lab_pin.sym} 400 2840 0 0 {name=l_xlsl1_OUTB lab=SEGLP1}
C {lab_pin.sym} 400 2860 0 0 {name=l_xlsl1_VDDD lab=VDDD}
C {lab_pin.sym} 600 2800 0 1 {name=l_xlsl1_VQ1 lab=VQ1}
C {lab_pin.sym} 600 2820 0 1 {name=l_xlsl1_VMID lab=VMID}
C {lab_pin.sym} 600 2840 0 1 {name=l_xlsl1_VQ3 lab=VQ3}
C {lab_pin.sym} 600 2860 0 1 {name=l_xlsl1_VSS lab=VSS}
C {bluvane_lvlshift.sym} 1000 2800 0 0 {name=xlsl2}
C {lab_pin.sym} 900 2800 0 0 {name=l_xlsl2_IN lab=SEGL2}
C {lab_pin.sym} 900 2820 0 0 {name=l_xlsl2_OUT lab=SEGLN2}
C {lab_pin.sym} 900 2840 0 0 {name=l_xlsl2_OUTB lab=SEGLP2}
C {lab_pin.sym} 900 2860 0 0 {name=l_xlsl2_VDDD lab=VDDD}
C {lab_pin.sym} 1100 2800 0 1 {name=l_xlsl2_VQ1 lab=VQ1}
C {lab_pin.sym} 1100 2820 0 1 {name=l_xlsl2_VMID lab=VMID}
C {lab_pin.sym} 1100 2840 0 1 {name=l_xlsl2_VQ3 lab=VQ3}
C {lab_pin.sym} 1100 2860 0 1 {name=l_xlsl2_VSS lab=VSS}
C {bluvane_lvlshift.sym} 1500 2800 0 0 {name=xlsl3}
C {lab_pin.sym} 1400 2800 0 0 {name=l_xlsl3_IN lab=SEGL3}
C {lab_pin.sym} 1400 2820 0 0 {name=l_xlsl3_OUT lab=SEGLN3}
C {lab_pin.sym} 1400 2840 0 0 {name=l_xlsl3_OUTB lab=SEGLP3}
C {lab_pin.sym} 1400 2860 0 0 {name=l_xlsl3_VDDD lab=VDDD}
C {lab_pin.sym} 1600 2800 0 1 {name=l_xlsl3_VQ1 lab=VQ1}
C {lab_pin.sym} 1600 2820 0 1 {name=l_xlsl3_VMID lab=VMID}
C {lab_pin.sym} 1600 2840 0 1 {name=l_xlsl3_VQ3 lab=VQ3}
C {lab_pin.sym} 1600 2860 0 1 {name=l_xlsl3_VSS lab=VSS}
C {bluvane_lvlshift.sym} 0 3500 0 0 {name=xlsl4}
C {lab_pin.sym} -100 3500 0 0 {name=l_xlsl4_IN lab=SEGL4}
C {lab_pin.sym} -100 3520 0 0 {name=l_xlsl4_OUT lab=SEGLN4}
C {lab_pin.sym} -100 3540 0 0 {name=l_xlsl4_OUTB lab=SEGLP4}
C {lab_pin.sym} -100 3560 0 0 {name=l_xlsl4_VDDD lab=VDDD}
C {lab_pin.sym} 100 3500 0 1 {name=l_xlsl4_VQ1 lab=VQ1}
C {lab_pin.sym} 100 3520 0 1 {name=l_xlsl4_VMID lab=VMID}
C {lab_pin.sym} 100 3540 0 1 {name=l_xlsl4_VQ3 lab=VQ3}
C {lab_pin.sym} 100 3560 0 1 {name=l_xlsl4_VSS lab=VSS}
C {bluvane_lvlshift.sym} 500 3500 0 0 {name=xlsl5}
C {lab_pin.sym} 400 3500 0 0 {name=l_xlsl5_IN lab=SEGL5}
C {lab_pin.sym} 400 3520 0 0 {name=l_xlsl5_OUT lab=SEGLN5}
C {lab_pin.sym} 400 3540 0 0 {name=l_xlsl5_OUTB lab=SEGLP5}
C {lab_pin.sym} 400 3560 0 0 {name=l_xlsl5_VDDD lab=VDDD}
C {lab_pin.sym} 600 3500 0 1 {name=l_xlsl5_VQ1 lab=VQ1}
C {lab_pin.sym} 600 3520 0 1 {name=l_xlsl5_VMID lab=VMID}
C {lab_pin.sym} 600 3540 0 1 {name=l_xlsl5_VQ3 lab=VQ3}
C {lab_pin.sym} 600 3560 0 1 {name=l_xlsl5_VSS lab=VSS}
C {bluvane_envdet.sym} 1500 1400 0 0 {name=xdetout output_detector=1}
C {lab_pin.sym} 1400 1400 0 0 {name=l_xdetout_INP lab=OUTP}
C {lab_pin.sym} 1400 1420 0 0 {name=l_xdetout_INN lab=OUTN}
C {lab_pin.sym} 1400 1440 0 0 {name=l_xdetout_OUT lab=DETOUT}
C {lab_pin.sym} 1600 1400 0 1 {name=l_xdetout_VDDD lab=VDDD}
C {lab_pin.sym} 1600 1420 0 1 {name=l_xdetout_VSS lab=VSS}
C {bluvane_envdet.sym} 0 2100 0 0 {name=xdetref output_detector=0}
C {lab_pin.sym} -100 2100 0 0 {name=l_xdetref_INP lab=REFP}
C {lab_pin.sym} -100 2120 0 0 {name=l_xdetref_INN lab=REFN}
C {lab_pin.sym} -100 2140 0 0 {name=l_xdetref_OUT lab=DETREF}
C {lab_pin.sym} 100 2100 0 1 {name=l_xdetref_VDDD lab=VDDD}
C {lab_pin.sym} 100 2120 0 1 {name=l_xdetref_VSS lab=VSS}
C {bluvane_comp.sym} 500 2100 0 0 {name=xcomp}
C {lab_pin.sym} 400 2100 0 0 {name=l_xcomp_INP lab=DETOUT}
C {lab_pin.sym} 400 2120 0 0 {name=l_xcomp_INN lab=DETREF}
C {lab_pin.sym} 400 2140 0 0 {name=l_xcomp_CLK lab=CMPCLK}
C {lab_pin.sym} 600 2100 0 1 {name=l_xcomp_OUT lab=CMPOUT}
C {lab_pin.sym} 600 2120 0 1 {name=l_xcomp_VDDD lab=VDDD}
C {lab_pin.sym} 600 2140 0 1 {name=l_xcomp_VSS lab=VSS}
C {bluvane_lnaref.sym} 1000 2100 0 0 {name=xlnaref}
C {lab_pin.sym} 900 2100 0 0 {name=l_xlnaref_IREF lab=IREF}
C {lab_pin.sym} 900 2120 0 0 {name=l_xlnaref_VDDD lab=VDDD}
C {lab_pin.sym} 1100 2100 0 1 {name=l_xlnaref_VSS lab=VSS}
C {bluvane_lnareg.sym} 1500 2100 0 0 {name=xlnareg}
C {lab_pin.sym} 1400 2100 0 0 {name=l_xlnareg_IREF lab=IREF}
C {lab_pin.sym} 1400 2120 0 0 {name=l_xlnareg_VTOP lab=VTOP}
C {lab_pin.sym} 1400 2140 0 0 {name=l_xlnareg_VBOT lab=VBOT}
C {lab_pin.sym} 1400 2160 0 0 {name=l_xlnareg_VQ1 lab=VQ1}
C {lab_pin.sym} 1600 2100 0 1 {name=l_xlnareg_VMID lab=VMID}
C {lab_pin.sym} 1600 2120 0 1 {name=l_xlnareg_VQ3 lab=VQ3}
C {lab_pin.sym} 1600 2140 0 1 {name=l_xlnareg_VDD lab=VDD}
C {lab_pin.sym} 1600 2160 0 1 {name=l_xlnareg_VSS lab=VSS}
