reference pulses through each range resistor: ramp, lag behind the drive and charge left after the pulse

.param tclk = {1/3.2768e6}
.param vcm_level = 0.9
.param vref = 0.4
.param t_ramp = 5u
.param edge = 0.3n

* phase edges, in clocks, all on falling edges of CLK
.param reset_end = 20
.param fast_refp_start = 24
.param fast_refp_end = 56
.param fast_refn_start = 72
.param fast_refn_end = 104
.param range_change = 124
.param slow_refp_start = 132
.param slow_refp_end = 196
.param slow_refn_start = 220
.param slow_refn_end = 284
.param clocks = 308

vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
rdda vdda_pad vdda 0.5
cdda vdda 0 2n

vcm_source vcm_pad 0 {vcm_level}
rvcm vcm_pad vcm 50
vrefp_source refp_pad 0 {vcm_level + vref}
rrefp refp_pad refp 20
vrefn_source refn_pad 0 {vcm_level - vref}
rrefn refn_pad refn 20
vin_source vin_pad 0 {vcm_level}
rvin vin_pad vin 100
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

vclk_source clk_pad 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_pad clk 50

* selects at VDDD levels through 200 Ohm drivers
vreset_source reset_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + edge} 0)
vfast_source fast_q 0 pwl(0 {vddd} {range_change*tclk} {vddd} {range_change*tclk + edge} 0)
vslow_source slow_q 0 pwl(0 0 {range_change*tclk} 0 {range_change*tclk + edge} {vddd})
vvin_source sel_vin_q 0 0
vrefp_select sel_refp_q 0 pwl(0 0
+ {fast_refp_start*tclk} 0 {fast_refp_start*tclk + edge} {vddd} {fast_refp_end*tclk} {vddd} {fast_refp_end*tclk + edge} 0
+ {slow_refp_start*tclk} 0 {slow_refp_start*tclk + edge} {vddd} {slow_refp_end*tclk} {vddd} {slow_refp_end*tclk + edge} 0)
vrefn_select sel_refn_q 0 pwl(0 0
+ {fast_refn_start*tclk} 0 {fast_refn_start*tclk + edge} {vddd} {fast_refn_end*tclk} {vddd} {fast_refn_end*tclk + edge} 0
+ {slow_refn_start*tclk} 0 {slow_refn_start*tclk + edge} {vddd} {slow_refn_end*tclk} {vddd} {slow_refn_end*tclk + edge} 0)
vvcm_select sel_vcm_q 0 pwl(0 {vddd}
+ {fast_refp_start*tclk} {vddd} {fast_refp_start*tclk + edge} 0 {fast_refp_end*tclk} 0 {fast_refp_end*tclk + edge} {vddd}
+ {fast_refn_start*tclk} {vddd} {fast_refn_start*tclk + edge} 0 {fast_refn_end*tclk} 0 {fast_refn_end*tclk + edge} {vddd}
+ {slow_refp_start*tclk} {vddd} {slow_refp_start*tclk + edge} 0 {slow_refp_end*tclk} 0 {slow_refp_end*tclk + edge} {vddd}
+ {slow_refn_start*tclk} {vddd} {slow_refn_start*tclk + edge} 0 {slow_refn_end*tclk} 0 {slow_refn_end*tclk + edge} {vddd})
rreset reset_q reset 200
rfast fast_q fast 200
rslow slow_q slow 200
rsel_vin sel_vin_q sel_vin 200
rsel_vcm sel_vcm_q sel_vcm 200
rsel_refp sel_refp_q sel_refp 200
rsel_refn sel_refn_q sel_refn 200

* the analog top's wiring, with its wire loads
xbias ibias nb_opamp nb_comp vdda 0 bias
xswitch vin vcm refp refn drive sel_vin sel_vcm sel_refp sel_refn vdda 0 switch_matrix
xcore drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
xcmp int vcm clk cmp nb_comp vdda 0 comparator
cwire_drive drive 0 15f
cwire_nb_opamp nb_opamp 0 25f
cwire_nb_comp nb_comp 0 25f
cwire_vcm vcm 0 40f
ccmp cmp 0 5f

.options reltol=1e-4 vntol=1e-7
.tran 1n {clocks*tclk} 0 10n
.csparam tclk = {tclk}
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
save int sum
run
let vcap = v(int) - v(sum)

* Samples are taken 0.1 clock before a rising edge, away from the comparator's kickback.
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
