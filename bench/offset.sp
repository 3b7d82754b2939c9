detector chain and comparator offset testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vlogic vddd 0 {vddd}
Vq1 q1 0 {vdd/4}

* 600 MHZ TONES
* The reference side carries 100 mV a side through 50 ohm, as the reference pins do. The output
* side sits on VQ1, also behind 50 ohm, because the calibration compares the voltages at the
* pins and a higher source impedance would add its own loss to the balance. Its amplitude in dB
* against the reference follows level_db: held at the bottom of the span, ramped up across it
* and back down. The span, -0.40 to 0.90 dB, holds the output detector's skew with 0.5 dB
* to spare each way.
* skew_db is the output detector's designed skew, which the offset is taken from.
.param amplitude=0.1
.param skew_db=0.10
.param centre_db=0.25
.param span_db=1.3
.param settle=300n
.param ramp_time=1000n
.param bottom_db={centre_db - span_db/2}
.param top_db={centre_db + span_db/2}
Vskew skew_level 0 {skew_db}
Vlevel level_db 0 pwl(0 {bottom_db} {settle} {bottom_db} {settle + ramp_time} {top_db} {settle + 2*ramp_time} {bottom_db})
Bout_p src_out_p q1 V = {amplitude}*pow(10, v(level_db)/20)*sin(2*pi*600e6*time)
Bout_n src_out_n q1 V = -{amplitude}*pow(10, v(level_db)/20)*sin(2*pi*600e6*time)
Rout_p src_out_p outp 50
Rout_n src_out_n outn 50
Vref_p src_ref_p 0 sin(0 {amplitude} 600e6)
Vref_n 0 src_ref_n sin(0 {amplitude} 600e6)
Rref_p src_ref_p refp 50
Rref_n src_ref_n refn 50

Xout outp outn det_out vddd 0 bluvane_envdet output_detector=1
Xref refp refn det_ref vddd 0 bluvane_envdet

* COMPARATOR
* One 25 ns decision every 50 ns from a kit buffer, with the first one after the detectors
* have settled.
.param first_edge={settle + 50n}
Vclock clock_in 0 pulse(0 {vddd} {first_edge} 0.1n 0.1n 25n 50n)
Xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xcomp det_out det_ref clk cmp_out vddd 0 bluvane_comp
Xload cmp_out 0 0 vddd vddd cmp_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save level_db det_out det_ref clk cmp_out vddd skew_level

* Gear integration. A 50 ps step gave the same decisions and balance as 20 ps at tt in 40 % of the time.
option method=gear
tran 50p 2300n 0 50p

meas tran vddd_v find v(vddd) at=10n
let half = vddd_v/2
meas tran skew find v(skew_level) at=10n
let stop = 2300e-9

* DECISIONS
* Each decision is read 20 ns after its rising edge, with the level at the edge. The turning
* time splits the decisions into the rising and the falling ramp.
let period = 50e-9
let first = 350e-9
let turn = 1300e-9
let count = floor((stop - first - 25e-9)/period) + 1
let level = vector(count)
let high = vector(count)
let rising = vector(count)
let index = 0
while index < count
  let edge = first + index*period
  let t_read = edge + 20e-9
  meas tran level_k find v(level_db) at=$&edge
  meas tran out_k find v(cmp_out) at=$&t_read
  let level[index] = level_k
  let high[index] = out_k gt half
  let rising[index] = edge lt turn
  let index = index + 1
end

* CROSSINGS
* On the rising ramp the crossing lies halfway between the last low decision and the next,
* on the falling ramp between the last high decision and the next. The detectors lag the
* ramp by the same amount both ways, so the mean of the two crossings is the balance.
let last_low = -1
let last_high = -1
let flips = 0
let index = 0
while index < count
  if rising[index] eq 1
    if high[index] eq 0
      let last_low = index
    end
  else
    if high[index] eq 1
      let last_high = index
    end
  end
  if index gt 0
    if high[index] ne high[index - 1]
      let flips = flips + 1
    end
  end
  let index = index + 1
end

* A sample that starts high, never turns or turns only once reads 9 dB, which every offset
* row rejects.
let balance_db = 9
let hysteresis_db = 9
let found = 0
if high[0] eq 0
  if last_low ge 0
    if last_low lt count - 1
      if rising[last_low + 1] eq 1
        if last_high ge 0
          if last_high lt count - 1
            let found = 1
          end
        end
      end
    end
  end
end
if found eq 1
  let up_db = (level[last_low] + level[last_low + 1])/2
  let down_db = (level[last_high] + level[last_high + 1])/2
  let balance_db = (up_db + down_db)/2
  let hysteresis_db = up_db - down_db
end

echo "decisions = $&count"
echo "flips = $&flips"
echo "hysteresis_db = $&hysteresis_db"
let offset_db = balance_db - skew
echo "balance_db = $&balance_db"
echo "offset_db = $&offset_db"
.endc

.end
