op-amp gain, swing and loop bandwidth with the integrator load, from a ramp through R_FAST from each rail

.include fixture.inc

.param edge = 0.3n
.param t_ramp = 5u
.param reset_end = 40
* 448 clocks take INT to the low rail at ss_cold, whose 0.8 V drive and largest RC give the slowest fall;
* 320 stopped it at 0.31 V, above the swing edge
.param ramp_clocks = 448
.param reset_again = {reset_end + ramp_clocks}
.param second_start = {reset_again + 8}
.param clocks = {second_start + ramp_clocks}

vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
vclk_source clk_pad 0 0
vreset_source reset_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + edge} 0
+ {reset_again*tclk} 0 {reset_again*tclk + edge} {vddd} {second_start*tclk} {vddd} {second_start*tclk + edge} 0)
vfast_source fast_q 0 {vddd}
vslow_source slow_q 0 0
vsel_vin_source sel_vin_q 0 0
vsel_vcm_source sel_vcm_q 0 pwl(0 {vddd} {reset_end*tclk} {vddd} {reset_end*tclk + edge} 0)
vsel_refp_source sel_refp_q 0 pwl(0 0 {reset_end*tclk} 0 {reset_end*tclk + edge} {vddd}
+ {reset_again*tclk} {vddd} {reset_again*tclk + edge} 0)
vsel_refn_source sel_refn_q 0 pwl(0 0 {reset_again*tclk} 0 {reset_again*tclk + edge} {vddd})
vin_source vin_pad 0 {vcm_level}

* REFP at the upper rail drives INT down, then REFN at the lower rail drives it up, at 2.7 mV a clock.
* The reference paths carry the ramps in place of VIN, so a fault of the input path leaves the
* op-amp's swing measurable. These levels replace the fixture's, because ngspice takes the last .param.
.param refp_level = {vdd}
.param refn_level = 0

* microvolts at SUM over a volt at INT
.options reltol=1e-4
.tran 1n {clocks*tclk} 0 50n
.csparam tclk = {tclk}
.csparam reset_end = {reset_end}
.csparam reset_again = {reset_again}
.csparam second_start = {second_start}
.csparam clocks = {clocks}

.control
set num_threads=1
set wr_singlescale
save vcm xdut.sum xdut.int
run
wrdata swing.dat v(xdut.int) v(xdut.sum) v(vcm)

* op-amp offset at the end of the first reset
let t_reset = (reset_end - 0.1) * tclk
meas tran opamp_sum find v(xdut.sum) at=$&t_reset
meas tran opamp_vcm find v(vcm) at=$&t_reset
let opamp_offset = opamp_sum - opamp_vcm
echo "opamp_offset_v = $&opamp_offset"

* the two ramps, each from two clocks after its reset opens
let fall_start = (reset_end + 2) * tclk
let fall_end = reset_again * tclk
let rise_start = (second_start + 2) * tclk
let rise_end = clocks * tclk
echo "fall_start_s = $&fall_start"
echo "fall_end_s = $&fall_end"
echo "rise_start_s = $&rise_start"
echo "rise_end_s = $&rise_end"
.endc

.end
