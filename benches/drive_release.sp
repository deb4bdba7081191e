charge reaching C_INT after a REFP and a REFN phase end, DRIVE returned to VCM, R_FAST connected

.include $ROOT/design/taper_slope.spice

.param tclk = {1/3.2768e6}
.param vcm_level = 0.9
.param vref = 0.4
.param t_ramp = 5u
.param edge = 0.3n

* phase edges, in clocks, all on falling edges of CLK
.param reset_end = 40
.param refp_start = 44
.param refp_end = 84
.param refn_start = 114
.param refn_end = 154
.param clocks = 184

* supplies, ramped from zero
vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
rdda vdda_pad vdda 0.5
cdda vdda 0 2n

* bench references and input, each through its source impedance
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

* clock with 1 ns edges, falling at whole clocks
vclk_source clk_pad 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_pad clk 50

* selects at VDDD levels through 200 Ohm drivers
vreset_source reset_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + edge} 0)
vfast_source fast_q 0 {vddd}
vslow_source slow_q 0 0
vvin_source sel_vin_q 0 0
vrefp_select sel_refp_q 0 pwl(0 0 {refp_start*tclk} 0 {refp_start*tclk + edge} {vddd}
+ {refp_end*tclk} {vddd} {refp_end*tclk + edge} 0)
vrefn_select sel_refn_q 0 pwl(0 0 {refn_start*tclk} 0 {refn_start*tclk + edge} {vddd}
+ {refn_end*tclk} {vddd} {refn_end*tclk + edge} 0)
vvcm_select sel_vcm_q 0 pwl(0 {vddd} {refp_start*tclk} {vddd} {refp_start*tclk + edge} 0
+ {refp_end*tclk} 0 {refp_end*tclk + edge} {vddd}
+ {refn_start*tclk} {vddd} {refn_start*tclk + edge} 0
+ {refn_end*tclk} 0 {refn_end*tclk + edge} {vddd})
rreset reset_q reset 200
rfast fast_q fast 200
rslow slow_q slow 200
rsel_vin sel_vin_q sel_vin 200
rsel_vcm sel_vcm_q sel_vcm 200
rsel_refp sel_refp_q sel_refp 200
rsel_refn sel_refn_q sel_refn 200

xdut vin vcm refp refn ibias clk cmp reset fast slow sel_vin sel_vcm sel_refp sel_refn vdda 0 taper_slope

* controller input on CMP
ccmp cmp 0 5f

* the figure is tens of microvolts on a 50 mV ramp
.options reltol=1e-4 vntol=1e-7
.tran 1n {clocks*tclk} 0 2n
.csparam tclk = {tclk}
.csparam refp_start = {refp_start}
.csparam refp_end = {refp_end}
.csparam refn_start = {refn_start}
.csparam refn_end = {refn_end}

.control
set num_threads=1
save xdut.int xdut.sum
run
let vcap = v(xdut.int) - v(xdut.sum)

* Every sample is taken 0.1 clock before a rising edge, away from the comparator's kickback.
* The ramp is extrapolated from its last sample to the edge, and the op-amp-offset drift is
* measured after the release has settled and taken out over the same window.
foreach phase refp refn
  let phase_start = {$phase}_start
  let phase_end = {$phase}_end

  let t_ramp_a = (phase_start + 10.4) * tclk
  let t_ramp_b = (phase_start + 30.4) * tclk
  let t_last = (phase_end - 0.6) * tclk
  let t_edge = phase_end * tclk
  let t_settled = (phase_end + 10.4) * tclk
  let t_drift = (phase_end + 25.4) * tclk
  meas tran ramp_a find vcap at=$&t_ramp_a
  meas tran ramp_b find vcap at=$&t_ramp_b
  meas tran last find vcap at=$&t_last
  meas tran settled find vcap at=$&t_settled
  meas tran drift_end find vcap at=$&t_drift

  * ramp per clock, which is one count
  let count_v = (ramp_b - ramp_a) / 20
  let at_edge = last + count_v * 0.6
  let drift = (drift_end - settled) / 15 * 10.4
  let release = (settled - at_edge - drift) / count_v
  let ramp_mv = count_v * 1000
  echo "ramp_{$phase}_mv_per_clock = $&ramp_mv"
  echo "release_{$phase}_counts = $&release"
end
.endc

.end
