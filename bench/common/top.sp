* whole circuit with its source network, load and buffered digital inputs
.include build/xschem/bluvane_top.spice
.include bench/common/source.sp
.include bench/common/load.sp
.include bench/common/digital.sp
RREFP REFP 0 50
RREFN REFN 0 50
XDUT INP INN OUTP OUTN REFP REFN SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5 MODE ATT0 ATT1 ATT2 ATT3 ATT4 ATT5 CMPCLK CMPOUT VDD VDDD 0 bluvane_top
