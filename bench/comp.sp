bluvane_comp testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vsup vdd 0 {vdd}
Vlogic vddd 0 {vddd}
Vprobe vddd vddd_dut 0

* BIAS LADDER
XRL1 vdd q3 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL2 q3 mid 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL3 mid q1 0 sky130_fd_pr__res_high_po w=0.35 l=7
XRL4 q1 0 0 sky130_fd_pr__res_high_po w=0.35 l=7
XCL1 q3 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCL2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCL3 q1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* INPUTS AT THE DETECTOR LEVEL
* An idle detector follows the corner, and the 100 mV tone lifts a detector by about 30 mV
* above idle (envdet bench, tone_lift_mv). Each input then drives through a copy of the
* detector's output filter, so kickback sees the real source.
* The input difference steps by step_v, and polarity=-1 mirrors the whole sequence, so every
* stored state and every transition is also run on the other side (--at polarity=-1).
* After the six decisions the difference ramps across ramp_span in 80 decisions at 20 MHz,
* upwards for polarity=1 and downwards for polarity=-1, to find the offset.
.param tone_lift=0.03
.param step_v=1m
.param polarity=1
.param swing={polarity*step_v}
.param ramp_span=20m
.param ramp_start={-polarity*ramp_span/2}
.param ramp_end={polarity*ramp_span/2}
Xidle q1 q1 idle vddd 0 bluvane_envdet
Vdiff diff 0 pwl(0 {swing} 140n {swing} 141n {-swing} 340n {-swing} 341n {swing} 440n {swing}
+ 441n {-swing} 540n {-swing} 541n {swing} 760n {swing} 790n {ramp_start} 4790n {ramp_end})
Vsign sign 0 {polarity}
Bp src_p 0 V = v(idle) + {tone_lift} + v(diff)/2
Bn src_n 0 V = v(idle) + {tone_lift} - v(diff)/2
XRP src_p inp 0 sky130_fd_pr__res_high_po w=0.35 l=44
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRN src_n inn 0 sky130_fd_pr__res_high_po w=0.35 l=44
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CLOCK
* One 25 ns high cycle per decision, every 100 ns, from a kit buffer. The ramp's clock runs
* at 50 ns from 800 ns, in series.
Vramp_clock clock_in clock_first pulse(0 {vddd} 800n 0.1n 0.1n 25n 50n)
Vclock clock_first 0 pwl(0 0
+ 100n 0 100.1n {vddd} 125n {vddd} 125.1n 0
+ 200n 0 200.1n {vddd} 225n {vddd} 225.1n 0
+ 300n 0 300.1n {vddd} 325n {vddd} 325.1n 0
+ 400n 0 400.1n {vddd} 425n {vddd} 425.1n 0
+ 500n 0 500.1n {vddd} 525n {vddd} 525.1n 0
+ 600n 0 600.1n {vddd} 625n {vddd} 625.1n 0)
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

Xdut inp inn clk out vddd_dut 0 bluvane_comp

* LOGIC LOAD
Xload out 0 0 vddd vddd out_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save inp inn clk out idle vddd_dut vprobe#branch diff sign
save xdut.clkf xdut.tail xdut.ap xdut.an xdut.st xdut.dp xdut.dn xdut.lp xdut.ln
save xdut.fp xdut.fn xdut.gp xdut.gn
save xdut.q xdut.qb xdut.sq xdut.sqb

* Gear integration, because the trapezoidal rule rings for several steps after each latch
* edge and adds tens of mV of false overshoot to the stress figure. The step is capped at
* 20 ps, because with 50 ps steps the latch regenerated the wrong way at fast_hot.
option method=gear
tran 20p 4800n 0 20p

meas tran vddd_v find v(vddd_dut) at=50n
meas tran polarity_v find v(sign) at=50n
meas tran swing_v find v(diff) at=50n
let step_mv = 1000*abs(swing_v)
meas tran common_mode_v avg v(inp) from=50n to=100n
let half = vddd_v/2
let difference = v(inp) - v(inn)
let lowest = min(v(xdut.lp), v(xdut.ln))

* DECISIONS
* Input difference per decision: +1, -1, -1, +1, -1, +1 steps, all mirrored for polarity=-1.
* OUT is read 20 ns after each rising edge and again just before the next one, to check that
* it holds. The applied difference is read back as well, so a wrong stimulus counts as an
* error.
compose pattern values 1 0 0 1 0 1
let mirrored = polarity_v lt 0
let expected_high = abs(pattern - mirrored)
set errors = 0
set decisions = 0
set resolve_worst = 0
set delay_worst = 0
foreach k 1 2 3 4 5 6
  let index = $k - 1
  let edge = 100e-9 + index*100e-9
  let t_read = edge + 20e-9
  let t_hold = edge + 95e-9
  meas tran difference_k find difference at=$&t_read
  meas tran out_read find v(out) at=$&t_read
  meas tran out_hold find v(out) at=$&t_hold
  let high = expected_high[index]
  let expected = high*vddd_v
  let sign_wrong = abs((difference_k gt 0) - high)
  let count = $errors + sign_wrong
  if abs(out_read - expected) gt 0.1*vddd_v
    let count = count + 1
    echo "decision $k wrong: input $&difference_k out $&out_read"
  end
  if abs(out_hold - expected) gt 0.1*vddd_v
    let count = count + 1
    echo "decision $k not held: input $&difference_k out $&out_hold"
  end
  set errors = "$&count"

  * resolution: CLK at half swing to the losing latch output at half swing
  * A failed meas keeps its old value, so each one starts from 1 s and a miss shows.
  let resolve_k = 1
  meas tran resolve_k trig v(clk) val=$&half rise=$k targ lowest val=$&half fall=$k
  let worst = $resolve_worst
  let worst = max(worst, resolve_k)
  set resolve_worst = "$&worst"

  * clock to OUT, on the decisions that turn OUT over
  if index gt 0
    if expected_high[index] ne expected_high[index - 1]
      let delay_k = 1
      meas tran delay_k trig v(clk) val=$&half rise=$k targ v(out) val=$&half cross=1 td=$&edge
      let slowest = $delay_worst
      let slowest = max(slowest, delay_k)
      set delay_worst = "$&slowest"
    end
  end
  let done = $decisions + 1
  set decisions = "$&done"
end

* OFFSET
* Each ramp decision is read 20 ns after its rising edge, with the difference at the pins at
* the edge. The offset lies halfway between the last decision on the starting side and the
* next one, and is printed as a magnitude.
let ramp_decisions = 80
meas tran ramp_first find v(diff) at=800n
meas tran ramp_last find v(diff) at=4790n
let ramp_span_v = abs(ramp_last - ramp_first)
let start_high = polarity_v lt 0
let ramp_level = vector(ramp_decisions)
let ramp_high = vector(ramp_decisions)
let index = 0
while index < ramp_decisions
  let edge = 800e-9 + index*50e-9
  let t_read = edge + 20e-9
  meas tran ramp_difference find difference at=$&edge
  meas tran ramp_out find v(out) at=$&t_read
  let ramp_level[index] = ramp_difference
  let ramp_high[index] = ramp_out gt half
  let index = index + 1
end
let ramp_changes = 0
let last_start = -1
let index = 0
while index < ramp_decisions
  if ramp_high[index] eq start_high
    let last_start = index
  end
  if index gt 0
    if ramp_high[index] ne ramp_high[index - 1]
      let ramp_changes = ramp_changes + 1
    end
  end
  let index = index + 1
end
* A ramp that starts on the wrong side or never turns over reads as the half span plus 1 mV,
* which the offset row rejects.
let comp_offset_mv = 1000*ramp_span_v/2 + 1
if ramp_high[0] eq start_high
  if last_start lt ramp_decisions - 1
    let comp_offset_mv = abs(500*(ramp_level[last_start] + ramp_level[last_start + 1]))
  end
end

* SUPPLY CURRENT
* Average over six decision periods, and the idle current between decisions.
meas tran current_avg avg vprobe#branch from=100n to=700n
meas tran current_idle avg vprobe#branch from=160n to=195n
let supply_ua = 1e6*current_avg
let idle_na = 1e9*current_idle

* STRESS
* largest |Vgs|, |Vds| or |Vgd| of one device, from its drain, gate and source voltages
define terminals(d, g, s) max(abs(d - g), max(abs(d - s), abs(g - s)))
let stress = terminals(v(xdut.an), v(inp), v(xdut.tail))
let stress = max(stress, terminals(v(xdut.ap), v(inn), v(xdut.tail)))
let stress = max(stress, terminals(v(xdut.st), v(xdut.clkf), 0))
let stress = max(stress, terminals(v(xdut.dp), v(xdut.ap), v(xdut.st)))
let stress = max(stress, terminals(v(xdut.dn), v(xdut.an), v(xdut.st)))
let stress = max(stress, terminals(v(xdut.ln), v(xdut.lp), v(xdut.dp)))
let stress = max(stress, terminals(v(xdut.lp), v(xdut.ln), v(xdut.dn)))
let stress = max(stress, terminals(v(xdut.ln), v(xdut.lp), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.lp), v(xdut.ln), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.ln), v(xdut.clkf), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.lp), v(xdut.clkf), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.dp), v(xdut.clkf), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.dn), v(xdut.clkf), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.ln), v(xdut.clkf), v(xdut.lp)))
let stress = max(stress, terminals(v(xdut.fp), v(xdut.lp), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.fp), v(xdut.lp), 0))
let stress = max(stress, terminals(v(xdut.fn), v(xdut.ln), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.fn), v(xdut.ln), 0))
let stress = max(stress, terminals(v(xdut.gp), v(xdut.fp), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.gp), v(xdut.fp), 0))
let stress = max(stress, terminals(v(xdut.gn), v(xdut.fn), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.gn), v(xdut.fn), 0))
let stress = max(stress, terminals(v(xdut.q), v(xdut.gn), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.q), v(xdut.qb), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.q), v(xdut.qb), v(xdut.sq)))
let stress = max(stress, terminals(v(xdut.sq), v(xdut.gn), 0))
let stress = max(stress, terminals(v(xdut.qb), v(xdut.gp), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.qb), v(xdut.q), v(vddd_dut)))
let stress = max(stress, terminals(v(xdut.qb), v(xdut.q), v(xdut.sqb)))
let stress = max(stress, terminals(v(xdut.sqb), v(xdut.gp), 0))
let stress = max(stress, terminals(v(out), v(xdut.qb), v(vddd_dut)))
let stress = max(stress, terminals(v(out), v(xdut.qb), 0))
let stress = max(stress, terminals(v(xdut.sq), v(xdut.gn), v(xdut.q)))
let stress = max(stress, terminals(v(xdut.sqb), v(xdut.gp), v(xdut.qb)))
let comp_stress_v = vecmax(stress)

* NODES OUTSIDE THE RAILS
* Largest excursion of any internal node below VSS or above VDDD.
let low = min(v(xdut.lp), v(xdut.ln))
let low = min(low, min(v(xdut.dp), v(xdut.dn)))
let low = min(low, min(v(xdut.fp), v(xdut.fn)))
let low = min(low, min(v(xdut.gp), v(xdut.gn)))
let low = min(low, min(v(xdut.q), v(xdut.qb)))
let low = min(low, min(v(xdut.sq), v(xdut.sqb)))
let low = min(low, min(v(xdut.st), v(out)))
let high = max(v(xdut.lp), v(xdut.ln))
let high = max(high, max(v(xdut.dp), v(xdut.dn)))
let high = max(high, max(v(xdut.fp), v(xdut.fn)))
let high = max(high, max(v(xdut.gp), v(xdut.gn)))
let high = max(high, max(v(xdut.q), v(xdut.qb)))
let high = max(high, max(v(xdut.sq), v(xdut.sqb)))
let high = max(high, max(v(xdut.st), v(out)))
let below_vss_mv = max(0, -1000*vecmin(low))
let above_vddd_mv = max(0, 1000*vecmax(high - v(vddd_dut)))

* INPUT KICKBACK
* Largest excursion of INP from its level just before a clock edge.
meas tran inp_before find v(inp) at=99n
meas tran inp_high max v(inp) from=99n to=140n
meas tran inp_low min v(inp) from=99n to=140n
let kickback_mv = 1000*max(inp_high - inp_before, inp_before - inp_low)

let resolve_ns = 1e9*$resolve_worst
let clk_to_out_ns = 1e9*$delay_worst
echo "step_mv = $&step_mv"
echo "common_mode_v = $&common_mode_v"
echo "decisions = $decisions"
echo "comp_errors = $errors"
echo "resolve_ns = $&resolve_ns"
echo "clk_to_out_ns = $&clk_to_out_ns"
echo "supply_ua = $&supply_ua"
echo "idle_na = $&idle_na"
echo "kickback_mv = $&kickback_mv"
echo "comp_stress_v = $&comp_stress_v"
echo "ramp_changes = $&ramp_changes"
echo "comp_offset_mv = $&comp_offset_mv"
echo "below_vss_mv = $&below_vss_mv"
echo "above_vddd_mv = $&above_vddd_mv"
.endc

.end
