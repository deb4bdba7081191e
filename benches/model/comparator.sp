comparator threshold on INT and decision delay, INT held at the threshold by a bang-bang loop on VIN

.include fixture.inc

* phases in clocks: reset, then loop steps of 500, 100 and 20 uV a clock
.param t_ramp = 5u
.param clock_start = 36
.param reset_end = 40
.param coarse_end = {reset_end + 10}
.param medium_end = {reset_end + 16}
.param clocks = {reset_end + 32}

* CLK starts a few clocks before the reset ends, which leaves the latch time to leave its power-up state
vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
vclk_source clk_pad 0 pulse(0 {vddd} {(clock_start + 0.5)*tclk} 1n 1n {tclk/2 - 1n} {tclk})
vreset_source reset_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + 0.3n} 0)
vfast_source fast_q 0 {vddd}
vslow_source slow_q 0 0
vsel_vin_source sel_vin_q 0 {vddd}
vsel_vcm_source sel_vcm_q 0 0
vsel_refp_source sel_refp_q 0 0
vsel_refn_source sel_refn_q 0 0

* Each decision sends INT back toward the threshold through R_FAST, whose RC of 100 us turns a
* drive of 164 mV into 500 uV a clock.
vstep step 0 pwl(0 0 {reset_end*tclk} 0 {reset_end*tclk + 1n} 0.164 {coarse_end*tclk} 0.164 {coarse_end*tclk + 1n} 0.0328
+ {medium_end*tclk} 0.0328 {medium_end*tclk + 1n} 0.00655)
bvin vin_pad 0 v = {vcm_level} + v(step) * (2 * v(cmp) / {vddd} - 1)

* Default tolerances let the latch decide against 3 mV from the preamp, so they are tightened.
.options reltol=1e-4
.tran 1n {clocks*tclk} 0 5n
.csparam tclk = {tclk}
.csparam medium_end = {medium_end}
.csparam reset_end = {reset_end}
.csparam clocks = {clocks}
.csparam logic_half = {vddd/2}

.control
set num_threads=1
save vcm xdut.int xdut.sum cmp
run

* op-amp offset at the end of the reset
let t_reset = (reset_end - 0.1) * tclk
meas tran opamp_sum find v(xdut.sum) at=$&t_reset
meas tran opamp_vcm find v(vcm) at=$&t_reset
let opamp_offset = opamp_sum - opamp_vcm

* Two successive decisions that differ bracket the threshold. The brackets of both orders are
* averaged, which cancels the preamp's lag and the latch memory.
let brackets = 0
let threshold = 0
let delay_rise = 0
let delay_fall = 0
let rises = 0
let falls = 0
let previous_input = 0
let previous_high = -1
let edge = medium_end + 2
while edge < clocks - 1
  let t_edge = (edge + 0.5) * tclk
  let t_read = t_edge + 0.45 * tclk
  meas tran level find v(xdut.int) at=$&t_edge
  meas tran reference find v(vcm) at=$&t_edge
  meas tran after find v(cmp) at=$&t_read
  let input = level - reference
  let high = after gt logic_half
  if (previous_high ge 0) and (high ne previous_high)
    let threshold = threshold + (input + previous_input) / 2
    let brackets = brackets + 1
    meas tran crossing when v(cmp)=$&logic_half cross=1 td=$&t_edge
    if high
      let delay_rise = delay_rise + crossing - t_edge
      let rises = rises + 1
    else
      let delay_fall = delay_fall + crossing - t_edge
      let falls = falls + 1
    end
  end
  let previous_input = input
  let previous_high = high
  let edge = edge + 1
end
if (rises lt 2) or (falls lt 2)
  echo "Error: the comparator changed its decision fewer than twice each way about the threshold"
else
  let offset = threshold / brackets
  let delay_rise = delay_rise / rises
  let delay_fall = delay_fall / falls
  echo "offset_v = $&offset"
  echo "delay_rise_s = $&delay_rise"
  echo "delay_fall_s = $&delay_fall"
  echo "opamp_offset_v = $&opamp_offset"
end
.endc

.end
