* digital inputs through kit buffers on VDDD; set seg0..seg5, segl0..segl5, mode, att0..att5 and cmpclk with .param
* Each buffer input is tied to VDDD or to ground through 1 ohm, the other side through 1 Gohm,
* so the inputs follow VDDD in a supply ramp.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RHSEG0 VDDD DSEG0 {1 + 1e9*(1 - seg0)}
RLSEG0 DSEG0 0 {1 + 1e9*seg0}
XBS0 DSEG0 0 0 VDDD VDDD SEG0 sky130_fd_sc_hd__buf_2
RHSEG1 VDDD DSEG1 {1 + 1e9*(1 - seg1)}
RLSEG1 DSEG1 0 {1 + 1e9*seg1}
XBS1 DSEG1 0 0 VDDD VDDD SEG1 sky130_fd_sc_hd__buf_2
RHSEG2 VDDD DSEG2 {1 + 1e9*(1 - seg2)}
RLSEG2 DSEG2 0 {1 + 1e9*seg2}
XBS2 DSEG2 0 0 VDDD VDDD SEG2 sky130_fd_sc_hd__buf_2
RHSEG3 VDDD DSEG3 {1 + 1e9*(1 - seg3)}
RLSEG3 DSEG3 0 {1 + 1e9*seg3}
XBS3 DSEG3 0 0 VDDD VDDD SEG3 sky130_fd_sc_hd__buf_2
RHSEG4 VDDD DSEG4 {1 + 1e9*(1 - seg4)}
RLSEG4 DSEG4 0 {1 + 1e9*seg4}
XBS4 DSEG4 0 0 VDDD VDDD SEG4 sky130_fd_sc_hd__buf_2
RHSEG5 VDDD DSEG5 {1 + 1e9*(1 - seg5)}
RLSEG5 DSEG5 0 {1 + 1e9*seg5}
XBS5 DSEG5 0 0 VDDD VDDD SEG5 sky130_fd_sc_hd__buf_2
RHSEGL0 VDDD DSEGL0 {1 + 1e9*(1 - segl0)}
RLSEGL0 DSEGL0 0 {1 + 1e9*segl0}
XBSL0 DSEGL0 0 0 VDDD VDDD SEGL0 sky130_fd_sc_hd__buf_2
RHSEGL1 VDDD DSEGL1 {1 + 1e9*(1 - segl1)}
RLSEGL1 DSEGL1 0 {1 + 1e9*segl1}
XBSL1 DSEGL1 0 0 VDDD VDDD SEGL1 sky130_fd_sc_hd__buf_2
RHSEGL2 VDDD DSEGL2 {1 + 1e9*(1 - segl2)}
RLSEGL2 DSEGL2 0 {1 + 1e9*segl2}
XBSL2 DSEGL2 0 0 VDDD VDDD SEGL2 sky130_fd_sc_hd__buf_2
RHSEGL3 VDDD DSEGL3 {1 + 1e9*(1 - segl3)}
RLSEGL3 DSEGL3 0 {1 + 1e9*segl3}
XBSL3 DSEGL3 0 0 VDDD VDDD SEGL3 sky130_fd_sc_hd__buf_2
RHSEGL4 VDDD DSEGL4 {1 + 1e9*(1 - segl4)}
RLSEGL4 DSEGL4 0 {1 + 1e9*segl4}
XBSL4 DSEGL4 0 0 VDDD VDDD SEGL4 sky130_fd_sc_hd__buf_2
RHSEGL5 VDDD DSEGL5 {1 + 1e9*(1 - segl5)}
RLSEGL5 DSEGL5 0 {1 + 1e9*segl5}
XBSL5 DSEGL5 0 0 VDDD VDDD SEGL5 sky130_fd_sc_hd__buf_2
RHMODE VDDD DMODE {1 + 1e9*(1 - mode)}
RLMODE DMODE 0 {1 + 1e9*mode}
XBM DMODE 0 0 VDDD VDDD MODE sky130_fd_sc_hd__buf_2
RHATT0 VDDD DATT0 {1 + 1e9*(1 - att0)}
RLATT0 DATT0 0 {1 + 1e9*att0}
XBA0 DATT0 0 0 VDDD VDDD ATT0 sky130_fd_sc_hd__buf_2
RHATT1 VDDD DATT1 {1 + 1e9*(1 - att1)}
RLATT1 DATT1 0 {1 + 1e9*att1}
XBA1 DATT1 0 0 VDDD VDDD ATT1 sky130_fd_sc_hd__buf_2
RHATT2 VDDD DATT2 {1 + 1e9*(1 - att2)}
RLATT2 DATT2 0 {1 + 1e9*att2}
XBA2 DATT2 0 0 VDDD VDDD ATT2 sky130_fd_sc_hd__buf_2
RHATT3 VDDD DATT3 {1 + 1e9*(1 - att3)}
RLATT3 DATT3 0 {1 + 1e9*att3}
XBA3 DATT3 0 0 VDDD VDDD ATT3 sky130_fd_sc_hd__buf_2
RHATT4 VDDD DATT4 {1 + 1e9*(1 - att4)}
RLATT4 DATT4 0 {1 + 1e9*att4}
XBA4 DATT4 0 0 VDDD VDDD ATT4 sky130_fd_sc_hd__buf_2
RHATT5 VDDD DATT5 {1 + 1e9*(1 - att5)}
RLATT5 DATT5 0 {1 + 1e9*att5}
XBA5 DATT5 0 0 VDDD VDDD ATT5 sky130_fd_sc_hd__buf_2
RHCMPCLK VDDD DCMPCLK {1 + 1e9*(1 - cmpclk)}
RLCMPCLK DCMPCLK 0 {1 + 1e9*cmpclk}
XBC DCMPCLK 0 0 VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
