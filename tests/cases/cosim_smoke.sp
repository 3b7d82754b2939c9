bluvane_cal co-simulation smoke test

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/cosim/bluvane_cal_cosim.spice

.param vddd = 1.8
.param period = 25n

* SUPPLY
Vvddd VDDD 0 {vddd}

* CLOCK, RESET AND START
Vclk CLK 0 PULSE(0 {vddd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Vrst RST_N 0 PWL(0 0 100n 0 100.5n {vddd})
Vstart START 0 PWL(0 0 203n 0 203.5n {vddd} 253n {vddd} 253.5n 0)

* USER REQUESTS
* Low-gain mode and tap 3 are requested, so the override during the search is seen.
Vmode MODE_REQ 0 0
Vatt0 ATT_REQ0 0 0
Vatt1 ATT_REQ1 0 0
Vatt2 ATT_REQ2 0 0
Vatt3 ATT_REQ3 0 {vddd}
Vatt4 ATT_REQ4 0 0
Vatt5 ATT_REQ5 0 0

* COMPARATOR STAND-IN
* Output larger than the reference while trim is above 10, so the search ends at 10.
Bcode code 0 V = (8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0)) / {vddd}
Bcmp cmp_ideal 0 V = {vddd} * (0.5 + 0.5*tanh(20*(v(code) - 10.5)))
Rcmp cmp_ideal CMPOUT 1k
Ccmp CMPOUT 0 10f

* LOGIC
Xlogic CLK RST_N START CMPOUT MODE_REQ ATT_REQ0 ATT_REQ1 ATT_REQ2 ATT_REQ3 ATT_REQ4 ATT_REQ5
+ SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5
+ CMPCLK BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 MODE ATT0 ATT1 ATT2 ATT3 ATT4 ATT5
+ bluvane_cal_cosim

* STANDARD-CELL INPUT BUFFER
Xbuf CMPCLK 0 0 VDDD VDDD cmpclk_buf sky130_fd_sc_hd__buf_2
Cbuf cmpclk_buf 0 5f

.control
set num_threads=1
save CLK START CMPOUT CMPCLK BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 MODE ATT0 ATT3 SEG0 cmpclk_buf
save SEGL0 SEGL1 SEGL2 SEGL3 SEGL4 SEGL5
tran 20p 1500n

* SEARCH TIMING
* Cycles count from the first clock edge that sees start high to the edge that raises done.
meas tran t_start when v(START)=0.9 rise=1
meas tran t_edge when v(CLK)=0.9 rise=1 td=$&t_start
meas tran t_done when v(DONE)=0.9 rise=1
meas tran t_busy when v(BUSY)=0.9 rise=1
let cycles = floor((t_done - t_edge) / 25n + 0.5)
let t_mid = t_busy + 20 * 25n
let t_end = t_done + 50n

* RESULT
meas tran trim3_v find v(TRIM3) at=$&t_end
meas tran trim2_v find v(TRIM2) at=$&t_end
meas tran trim1_v find v(TRIM1) at=$&t_end
meas tran trim0_v find v(TRIM0) at=$&t_end
meas tran busy_end find v(BUSY) at=$&t_end
meas tran mode_mid find v(MODE) at=$&t_mid
meas tran att3_mid find v(ATT3) at=$&t_mid
meas tran att0_mid find v(ATT0) at=$&t_mid
meas tran mode_end find v(MODE) at=$&t_end
meas tran att3_end find v(ATT3) at=$&t_end
let trim = 8*(trim3_v gt 0.9) + 4*(trim2_v gt 0.9) + 2*(trim1_v gt 0.9) + (trim0_v gt 0.9)

* LOW-GAIN LINES
* held on their fixed word while the search forces high gain, then the low-gain word of the result
let segl_mid = 0
let segl_end = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran segl_mid_bit find v(SEGL$bit) at=$&t_mid
  meas tran segl_end_bit find v(SEGL$bit) at=$&t_end
  let segl_mid = segl_mid + weight*(segl_mid_bit gt 0.9)
  let segl_end = segl_end + weight*(segl_end_bit gt 0.9)
  let weight = 2*weight
end

* BUFFER
meas tran buf_delay trig v(CMPCLK) val=0.9 rise=1 targ v(cmpclk_buf) val=0.9 rise=1
meas tran buf_high max v(cmpclk_buf) from=$&t_busy to=$&t_done
meas tran buf_low min v(cmpclk_buf) from=$&t_busy to=$&t_done
let buf_delay_ps = buf_delay * 1e12

echo "cycles = $&cycles"
echo "trim = $&trim"
echo "busy_end = $&busy_end"
echo "mode_mid = $&mode_mid"
echo "att3_mid = $&att3_mid"
echo "att0_mid = $&att0_mid"
echo "mode_end = $&mode_end"
echo "att3_end = $&att3_end"
echo "buf_delay_ps = $&buf_delay_ps"
echo "buf_high_v = $&buf_high"
echo "buf_low_v = $&buf_low"
echo "segl_mid = $&segl_mid"
echo "segl_end = $&segl_end"
.endc

.end
