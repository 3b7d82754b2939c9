bluvane_envdet testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vsup vdd 0 {vdd}
Vlogic vddd 0 {vddd}

* BIAS LADDER
XRL1 vdd q3 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL2 q3 mid 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL3 mid q1 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL4 q1 0 0 sky130_fd_pr__res_high_po w=0.35 l=7
XCL1 q3 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCL2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCL3 q1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* 600 MHZ SOURCES
* Peak amplitude per side in volts. The output side steps +2 dB at 400 ns and back at
* 800 ns. Both sides sit on VQ1 and drive through 500 ohm per side, about the output
* impedance of the attenuator at 600 MHz.
.param amplitude=0.1
.param amplitude_up={amplitude*10**(2/20)}
Venv_out env_out 0 pwl(0 {amplitude} 400n {amplitude} 401n {amplitude_up} 800n {amplitude_up} 801n {amplitude})
Venv_ref env_ref 0 {amplitude}
Bout_p src_out_p q1 V = v(env_out)*sin(2*pi*600e6*time)
Bout_n src_out_n q1 V = -v(env_out)*sin(2*pi*600e6*time)
Bref_p src_ref_p q1 V = v(env_ref)*sin(2*pi*600e6*time)
Bref_n src_ref_n q1 V = -v(env_ref)*sin(2*pi*600e6*time)
Vprobe_ac src_out_p ac_out_p dc 0 ac 1
Rout_p ac_out_p outp 500
Rout_n src_out_n outn 500
Vprobe_ref src_ref_p ac_ref_p dc 0 ac 1
Rref_p ac_ref_p refp 500
Rref_n src_ref_n refn 500

Xout outp outn det_out vddd 0 bluvane_envdet output_detector=1
Xref refp refn det_ref vddd 0 bluvane_envdet

* OFFSET PAIR
* Two reference detectors on one source, so under mismatch their outputs differ by their
* offset alone.
Bpair_p src_pair_p q1 V = v(env_ref)*sin(2*pi*600e6*time)
Bpair_n src_pair_n q1 V = -v(env_ref)*sin(2*pi*600e6*time)
Rpair_p src_pair_p pairp 500
Rpair_n src_pair_n pairn 500
Xpair_a pairp pairn det_pair_a vddd 0 bluvane_envdet
Xpair_b pairp pairn det_pair_b vddd 0 bluvane_envdet

* COMPARATOR
* Clocked 25 ns before each step, as the calibration logic does at the end of a trial, so
* its kickback lands in the settling that follows.
Vclock clock_in 0 pwl(0 0
+ 375n 0 375.1n {vddd} 400n {vddd} 400.1n 0
+ 775n 0 775.1n {vddd} 800n {vddd} 800.1n 0
+ 1175n 0 1175.1n {vddd} 1200n {vddd})
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xcomp det_out det_ref clk cmp_out vddd 0 bluvane_comp

.control
set num_threads=1

* IDLE LEVEL
op
let out_idle_v = v(det_out)
set out_idle = "$&out_idle_v"

* INPUT CAPACITANCE AT 600 MHZ
* Small signal about the idle bias, INP driven, INN held by its own source.
ac lin 1 600e6 600e6
let admittance = i(vprobe_ac)/v(outp)
let cin_ff = abs(imag(admittance))/(2*pi*600e6)*1e15
set cin = "$&cin_ff"
let admittance_ref = i(vprobe_ref)/v(refp)
let cin_ref_ff = abs(imag(admittance_ref))/(2*pi*600e6)*1e15
set cin_ref = "$&cin_ref_ff"

* STEP RESPONSE
save det_out det_ref det_pair_a det_pair_b xout.hold outp outn clk cmp_out
tran 20p 1200n 0 20p

* Averages span whole 600 MHz periods (30 periods in 50 ns) and end before the next clock.
meas tran out_v avg v(det_out) from=1120n to=1170n
meas tran ref_out_v avg v(det_ref) from=1120n to=1170n
meas tran out_up_v avg v(det_out) from=720n to=770n
meas tran out_start_v avg v(det_out) from=320n to=370n
meas tran out_max max v(det_out) from=1150n to=1170n
meas tran out_min min v(det_out) from=1150n to=1170n
meas tran hold_max max v(xout.hold) from=1150n to=1170n
meas tran hold_min min v(xout.hold) from=1150n to=1170n
let ripple_mv = 1000*(out_max - out_min)
let hold_ripple_mv = 1000*(hold_max - hold_min)
let mv_per_db = 1000*(out_up_v - out_v)/2
let start_drift_mv = 1000*(out_start_v - out_v)
let tone_lift_mv = 1000*(out_v - $out_idle)

* ratio of the two detectors at equal input, as the input change that would match them
let ratio_db = 1000*(out_v - ref_out_v)/mv_per_db

* OFFSET
* A pair that strays from the reference detector is not detecting, and its difference would
* read as a false small offset.
meas tran pair_a_v avg v(det_pair_a) from=1120n to=1170n
meas tran pair_b_v avg v(det_pair_b) from=1120n to=1170n
let det_offset_mv = 1000*(pair_a_v - pair_b_v)
let det_offset_db = det_offset_mv/mv_per_db
let pair_stray = max(abs(pair_a_v - ref_out_v), abs(pair_b_v - ref_out_v))
if pair_stray gt 0.01
  echo "Error: the offset pair lies $&pair_stray V from the reference detector"
end

* settling: last time OUT lies outside +-0.1 dB of its final value, up to the next clock
let band = 0.1*mv_per_db/1000
let outside_up = (abs(v(det_out) - out_up_v) gt band)*(time gt 400e-9)*(time lt 775e-9)
let last_up = vecmax(outside_up*time)
let settle_up_ns = 1e9*(last_up - 400e-9)
let outside_down = (abs(v(det_out) - out_v) gt band)*(time gt 800e-9)*(time lt 1175e-9)
let last_down = vecmax(outside_down*time)
let settle_down_ns = 1e9*(last_down - 800e-9)

* COMPARATOR DECISIONS
* Equal tones leave the output detector its skew low (CMPOUT low), and +2 dB sets it high.
meas tran decision_1 find v(cmp_out) at=395n
meas tran decision_2 find v(cmp_out) at=795n
meas tran decision_3 find v(cmp_out) at=1195n
let compare_errors = (decision_1 gt 0.9) + (decision_2 lt 0.9) + (decision_3 gt 0.9)

echo "cin_ff = $cin"
echo "cin_ref_ff = $cin_ref"
echo "out_idle_v = $out_idle"
echo "out_v = $&out_v"
echo "ref_out_v = $&ref_out_v"
echo "tone_lift_mv = $&tone_lift_mv"
echo "ripple_mv = $&ripple_mv"
echo "hold_ripple_mv = $&hold_ripple_mv"
echo "mv_per_db = $&mv_per_db"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "ratio_db = $&ratio_db"
echo "det_offset_mv = $&det_offset_mv"
echo "det_offset_db = $&det_offset_db"
echo "start_drift_mv = $&start_drift_mv"
echo "compare_errors = $&compare_errors"
.endc

.end
