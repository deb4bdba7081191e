reference pulses through each range resistor: ramp, lag behind the drive and charge left after the pulse

.include fixture.inc

.param edge = 0.3n

* phase edges, in clocks, all on falling edges of CLK
.param t_ramp = 5u
.param reset_end = 40
.param fast_refp_start = 44
.param fast_refp_end = 76
.param fast_refn_start = 92
.param fast_refn_end = 124
.param range_change = 144
.param slow_refp_start = 152
.param slow_refp_end = 216
.param slow_refn_start = 240
.param slow_refn_end = 304
.param clocks = 328

vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
vin_source vin_pad 0 {vcm_level}
vclk_source clk_pad 0 0

* selects at VDDD levels
vreset_source reset_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + edge} 0)
vfast_source fast_q 0 pwl(0 {vddd} {range_change*tclk} {vddd} {range_change*tclk + edge} 0)
vslow_source slow_q 0 pwl(0 0 {range_change*tclk} 0 {range_change*tclk + edge} {vddd})
vsel_vin_source sel_vin_q 0 0
vsel_refp_source sel_refp_q 0 pwl(0 0
+ {fast_refp_start*tclk} 0 {fast_refp_start*tclk + edge} {vddd} {fast_refp_end*tclk} {vddd} {fast_refp_end*tclk + edge} 0
+ {slow_refp_start*tclk} 0 {slow_refp_start*tclk + edge} {vddd} {slow_refp_end*tclk} {vddd} {slow_refp_end*tclk + edge} 0)
vsel_refn_source sel_refn_q 0 pwl(0 0
+ {fast_refn_start*tclk} 0 {fast_refn_start*tclk + edge} {vddd} {fast_refn_end*tclk} {vddd} {fast_refn_end*tclk + edge} 0
+ {slow_refn_start*tclk} 0 {slow_refn_start*tclk + edge} {vddd} {slow_refn_end*tclk} {vddd} {slow_refn_end*tclk + edge} 0)
vsel_vcm_source sel_vcm_q 0 pwl(0 {vddd}
+ {fast_refp_start*tclk} {vddd} {fast_refp_start*tclk + edge} 0 {fast_refp_end*tclk} 0 {fast_refp_end*tclk + edge} {vddd}
+ {fast_refn_start*tclk} {vddd} {fast_refn_start*tclk + edge} 0 {fast_refn_end*tclk} 0 {fast_refn_end*tclk + edge} {vddd}
+ {slow_refp_start*tclk} {vddd} {slow_refp_start*tclk + edge} 0 {slow_refp_end*tclk} 0 {slow_refp_end*tclk + edge} {vddd}
+ {slow_refn_start*tclk} {vddd} {slow_refn_start*tclk + edge} 0 {slow_refn_end*tclk} 0 {slow_refn_end*tclk + edge} {vddd})

.options reltol=1e-4 vntol=1e-7
.tran 1n {clocks*tclk} 0 10n
.csparam tclk = {tclk}
.csparam reset_end = {reset_end}
.csparam fast_refp_start = {fast_refp_start}
.csparam fast_refp_end = {fast_refp_end}
.csparam fast_refn_start = {fast_refn_start}
.csparam fast_refn_end = {fast_refn_end}
.csparam slow_refp_start = {slow_refp_start}
.csparam slow_refp_end = {slow_refp_end}
.csparam slow_refn_start = {slow_refn_start}
.csparam slow_refn_end = {slow_refn_end}

.control
set num_threads=1
save vcm xdut.int xdut.sum
run
let vcap = v(xdut.int) - v(xdut.sum)

* op-amp offset at the end of the reset
let t_reset = (reset_end - 0.1) * tclk
meas tran opamp_sum find v(xdut.sum) at=$&t_reset
meas tran opamp_vcm find v(vcm) at=$&t_reset
let opamp_offset = opamp_sum - opamp_vcm
echo "opamp_offset_v = $&opamp_offset"

* Samples are taken 0.1 clock before a rising edge, as in the conversions.
* The ramp line is taken over the second half of the pulse, where the ladder has settled,
* and is carried back to the level before the pulse to find the lag, and forward to find
* what the pulse left after its end. The drift from the op-amp offset is taken out.
foreach pulse fast_refp fast_refn slow_refp slow_refn
  let pulse_start = {$pulse}_start
  let pulse_end = {$pulse}_end
  let half = floor((pulse_end - pulse_start) / 2)

  let t_before = (pulse_start - 0.6) * tclk
  let t_ramp_a = (pulse_start + half + 0.4) * tclk
  let t_ramp_b = (pulse_end - 0.6) * tclk
  let t_settled = (pulse_end + 10.4) * tclk
  let t_drift = (pulse_end + 14.4) * tclk
  meas tran before find vcap at=$&t_before
  meas tran ramp_a find vcap at=$&t_ramp_a
  meas tran ramp_b find vcap at=$&t_ramp_b
  meas tran settled find vcap at=$&t_settled
  meas tran drift_end find vcap at=$&t_drift

  let clock_step = (ramp_b - ramp_a) / (pulse_end - pulse_start - half - 1)
  let lag = (pulse_start + half + 0.4) - (ramp_a - before) / clock_step - pulse_start
  let drift = (drift_end - settled) / 4 * 10.4
  let at_end = ramp_b + clock_step * 0.6
  let release = (settled - at_end - drift) / clock_step
  echo "step_{$pulse}_v = $&clock_step"
  echo "lag_{$pulse}_clocks = $&lag"
  echo "release_{$pulse}_counts = $&release"
end
.endc

.end
