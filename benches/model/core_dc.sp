current of each drive path into SUM, the op-amp holding SUM through the closed reset switch

.include fixture.inc

* phases in microseconds: VCM, REFP and REFN paths, then VIN in steps, first in the fast range
.param t_ramp = 5u
.param fast_vcm = 30u
.param fast_refp = {fast_vcm + 4u}
.param fast_refn = {fast_refp + 4u}
.param fast_level = 1u
.param fast_levels = 37
.param fast_low = 0.45
.param fast_step = 25m
.param fast_end = {fast_refn + (fast_levels + 1)*fast_level}
.param slow_vcm = {fast_end + 8u}
.param slow_refp = {slow_vcm + 5u}
.param slow_refn = {slow_refp + 5u}
.param slow_level = 4u
.param slow_levels = 49
.param slow_low = 0.87
.param slow_step = 1.25m
.param slow_end = {slow_refn + (slow_levels + 1)*slow_level}
.param edge = 0.3n
.param step_edge = 10n

vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
vclk_source clk_pad 0 0
vreset_source reset_q 0 {vddd}
vfast_source fast_q 0 pwl(0 {vddd} {fast_end} {vddd} {fast_end + edge} 0)
vslow_source slow_q 0 pwl(0 0 {fast_end} 0 {fast_end + edge} {vddd})
vsel_vcm_source sel_vcm_q 0 pwl(0 {vddd} {fast_vcm} {vddd} {fast_vcm + edge} 0
+ {fast_end} 0 {fast_end + edge} {vddd} {slow_vcm} {vddd} {slow_vcm + edge} 0)
vsel_refp_source sel_refp_q 0 pwl(0 0 {fast_vcm} 0 {fast_vcm + edge} {vddd} {fast_refp} {vddd} {fast_refp + edge} 0
+ {slow_vcm} 0 {slow_vcm + edge} {vddd} {slow_refp} {vddd} {slow_refp + edge} 0)
vsel_refn_source sel_refn_q 0 pwl(0 0 {fast_refp} 0 {fast_refp + edge} {vddd} {fast_refn} {vddd} {fast_refn + edge} 0
+ {slow_refp} 0 {slow_refp + edge} {vddd} {slow_refn} {vddd} {slow_refn + edge} 0)
vsel_vin_source sel_vin_q 0 pwl(0 0 {fast_refn} 0 {fast_refn + edge} {vddd} {fast_end} {vddd} {fast_end + edge} 0
+ {slow_refn} 0 {slow_refn + edge} {vddd} {slow_end} {vddd} {slow_end + edge} 0)

* VIN steps up by one level at the start of each, over 10 ns. A range's first level, one step below
* the sweep, only lets the path settle after it closes and is not read.
bvin vin_pad 0 v = time < {slow_refn} ?
+ {fast_low} + {fast_step} * (min(floor((time - {fast_refn}) / {fast_level}), {fast_levels})
+ + min(1, (time - {fast_refn} - {fast_level} * floor((time - {fast_refn}) / {fast_level})) / {step_edge}) - 2) :
+ {slow_low} + {slow_step} * (min(floor((time - {slow_refn}) / {slow_level}), {slow_levels})
+ + min(1, (time - {slow_refn} - {slow_level} * floor((time - {slow_refn}) / {slow_level})) / {step_edge}) - 2)

* microamps held to a few parts in a million, and gear integration, because the trapezoidal rule
* leaves a ringing on the source currents that they cannot afford
.options reltol=1e-5 vntol=1e-9 method=gear
.tran 10n {slow_end} 0 200n
.csparam fast_vcm = {fast_vcm}
.csparam fast_refp = {fast_refp}
.csparam fast_refn = {fast_refn}
.csparam slow_vcm = {slow_vcm}
.csparam slow_refp = {slow_refp}
.csparam slow_refn = {slow_refn}
.csparam vcm_pad = {vcm_level}
.csparam fast_level = {fast_level}
.csparam fast_levels = {fast_levels}
.csparam slow_level = {slow_level}
.csparam slow_levels = {slow_levels}

* A path's current is the one drawn from its pin, with SUM where the op-amp holds it, so each
* figure comes with that level of SUM against VCM. Every figure is read 100 ns before its phase ends.
.control
set num_threads=1
set wr_singlescale
save vcm xdut.sum vin_pad bvin#branch vrefp_source#branch vrefn_source#branch
run
let vin_current = -i(bvin)
wrdata current_vin.dat v(vin_pad) vin_current v(xdut.sum)

foreach range fast slow
  let t_vcm = {$range}_vcm - 100n
  let t_refp = {$range}_refp - 100n
  let t_refn = {$range}_refn - 100n
  meas tran sum_vcm find v(xdut.sum) at=$&t_vcm
  meas tran level_vcm find v(vcm) at=$&t_vcm
  meas tran current_refp find i(vrefp_source) at=$&t_refp
  meas tran sum_refp find v(xdut.sum) at=$&t_refp
  meas tran vcm_refp find v(vcm) at=$&t_refp
  meas tran current_refn find i(vrefn_source) at=$&t_refn
  meas tran sum_refn find v(xdut.sum) at=$&t_refn
  meas tran vcm_refn find v(vcm) at=$&t_refn
  let offset = sum_vcm - level_vcm
  let vcm_shift = level_vcm - vcm_pad
  let refp = -current_refp
  let refn = -current_refn
  let refp_level = sum_refp - vcm_refp
  let refn_level = sum_refn - vcm_refn
  let vin_start = {$range}_refn + {$range}_level
  echo "offset_{$range}_v = $&offset"
  echo "vcm_shift_{$range}_v = $&vcm_shift"
  echo "current_refp_{$range} = $&refp"
  echo "sum_refp_{$range}_v = $&refp_level"
  echo "current_refn_{$range} = $&refn"
  echo "sum_refn_{$range}_v = $&refn_level"
  echo "vin_start_{$range}_s = $&vin_start"
end
echo "vin_level_fast_s = $&fast_level"
echo "vin_levels_fast = $&fast_levels"
echo "vin_level_slow_s = $&slow_level"
echo "vin_levels_slow = $&slow_levels"
.endc

.end
