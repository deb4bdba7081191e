comparator offset, decision delay and preamp noise with INT's source impedance

.param tclk = {1/3.2768e6}
.param ramp_clocks = 150
.param span = 3m

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
vcm_source vcm 0 0.9

* a slow ramp up and back down through the threshold, 40 uV a clock
vinput input_pad 0 pwl(0 {0.9 - span} {ramp_clocks*tclk} {0.9 + span} {2*ramp_clocks*tclk} {0.9 - span})
rinput input_pad input 100

vclk_source clk_pad 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_pad clk 50

xbias ibias nb_opamp nb_comp vdda 0 bias
xcmp input vcm clk cmp nb_comp vdda 0 comparator
ccmp cmp 0 5f

.csparam tclk = {tclk}
.csparam ramp_clocks = {ramp_clocks}
.csparam logic_half = {vddd/2}

.options reltol=1e-4
.tran 1n {2*ramp_clocks*tclk} 0 2n

.control
set num_threads=1
save input cmp clk
run

* the input level at the first decision of each sign; their mean is the offset
let t_rise = -1
let t_fall = -1
* the first clocks only settle the latch from its power-up state
let t_settle = 4 * tclk
let t_turn = ramp_clocks * tclk
meas tran t_rise when v(cmp)=$&logic_half rise=1 td=$&t_settle
meas tran t_fall when v(cmp)=$&logic_half fall=1 td=$&t_turn
if t_rise < 0
  echo "Error: the comparator never decided high"
end
if t_fall < 0
  echo "Error: the comparator never decided low"
end

* the edge that launched each decision, and the input held at it
let edge_rise = (floor(t_rise / tclk - 0.5) + 0.5) * tclk
let edge_fall = (floor(t_fall / tclk - 0.5) + 0.5) * tclk
meas tran level_rise find v(input) at=$&edge_rise
meas tran level_fall find v(input) at=$&edge_fall
let offset = (level_rise + level_fall) / 2 - 0.9
let memory = level_rise - level_fall
let delay_rise = t_rise - edge_rise
let delay_fall = t_fall - edge_fall
echo "offset_v = $&offset"
echo "memory_v = $&memory"
echo "delay_rise_s = $&delay_rise"
echo "delay_fall_s = $&delay_fall"
.endc

.end
