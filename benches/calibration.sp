calibration, then fast-range results of +0.35 V and -0.35 V about vcm, controller through d_cosim

.include converter.inc

.param vin_delta = 0.35
.param clocks = 3600
.param t_stop = {t_start + clocks*tclk}

* CAL comes with the first START, and the second START arrives during the calibration, so it waits
vstart_first start_first 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vddd} {t_start + 2*tclk} {vddd} {t_start + 2*tclk + 1n} 0
+ {t_start + 10*tclk} 0 {t_start + 10*tclk + 1n} {vddd} {t_start + 12*tclk} {vddd} {t_start + 12*tclk + 1n} 0)
vcal_source cal_pad 0 pwl(0 0 {t_start - tclk} 0 {t_start - tclk + 1n} {vddd} {t_start + 6*tclk} {vddd} {t_start + 6*tclk + 1n} 0)
vrange_source range_pad 0 0

* host: the third START follows DONE of the first result, and the input steps to -0.35 V with it.
* The calibration's length depends on the sample, so a fixed schedule would wait for the longest one.
bstart start_pad 0 v = max(v(start_first), v(done))
.model host_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n
.model host_level dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
ahost_flop rstn_d done_d NULL NULL second_d NULL host_flop
ahost_level [second_d] [second] host_level
bvin vin_pad 0 v = {vcm_level + vin_delta} - {2*vin_delta} * v(second)

.tran 1n {t_stop} 0 20n
.csparam vin_delta = {vin_delta}
.csparam tclk = {tclk}
.csparam t_start = {t_start}

.control
set num_threads=1
save done over calfail sel_refp sel_refn
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
let logic_mid = 0.85

* first result: until DONE, then 50 ns for the code word
stop when v(done) > 0.85
run
let last = length(time) - 1
let t_hold = time[last] + 50e-9
delete all
stop when time > $&t_hold
resume
let last = length(time) - 1
let first_done = v(done)[last]
let first_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let first_code = first_code + weight * (v(code$bit)[last] gt logic_mid)
  let weight = weight * 2
end
let first_code = first_code - 524288 * (v(code19)[last] gt logic_mid)
let first_over = v(over)[last] gt logic_mid

* second result: DONE falls when its START is taken, then rises again
delete all
stop when v(done) < 0.85
resume
delete all
stop when v(done) > 0.85
resume
let last = length(time) - 1
let t_hold = time[last] + 50e-9
delete all
stop when time > $&t_hold
resume

let last = length(time) - 1
let second_done = v(done)[last]
let second_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let second_code = second_code + weight * (v(code$bit)[last] gt logic_mid)
  let weight = weight * 2
end
let second_code = second_code - 524288 * (v(code19)[last] gt logic_mid)
let second_over = v(over)[last] gt logic_mid

if first_done lt logic_mid
  echo "Error: DONE never rose for the +0.35 V result"
end
if second_done lt logic_mid
  echo "Error: DONE never rose for the -0.35 V result"
end

let ideal_counts = vin_delta / 0.4 * 256
let error_counts_p350 = first_code / 16 - ideal_counts
let error_counts_m350 = second_code / 16 + ideal_counts
let symmetry_counts = (first_code + second_code) / 16
let over_results = first_over + second_over
let calibration_failed = v(calfail)[last] gt logic_mid

* calibration phases from the reference selects, in order:
* T1, T2 and T3 at 256 clocks, the same at 128 clocks, then T2 and T3 of each forced zero conversion
let reference = v(sel_refp) + v(sel_refn)
meas tran full_t1_s trig reference val=0.85 rise=1 targ reference val=0.85 fall=1
meas tran full_t2_s trig reference val=0.85 rise=2 targ reference val=0.85 fall=2
meas tran full_t3_s trig reference val=0.85 rise=3 targ reference val=0.85 fall=3
meas tran half_t1_s trig reference val=0.85 rise=4 targ reference val=0.85 fall=4
meas tran half_t2_s trig reference val=0.85 rise=5 targ reference val=0.85 fall=5
meas tran half_t3_s trig reference val=0.85 rise=6 targ reference val=0.85 fall=6
meas tran refp_t2_s trig reference val=0.85 rise=7 targ reference val=0.85 fall=7
meas tran refp_t3_s trig reference val=0.85 rise=8 targ reference val=0.85 fall=8
meas tran refn_t2_s trig reference val=0.85 rise=9 targ reference val=0.85 fall=9
meas tran refn_t3_s trig reference val=0.85 rise=10 targ reference val=0.85 fall=10

meas tran refp_t2_start when reference=0.85 rise=7
meas tran refn_t2_start when reference=0.85 rise=9
let refp_t2_mid = refp_t2_start + refp_t2_s / 2
let refn_t2_mid = refn_t2_start + refn_t2_s / 2
meas tran refp_check find v(sel_refp) at=$&refp_t2_mid
meas tran refn_check find v(sel_refn) at=$&refn_t2_mid
if refp_check lt logic_mid
  echo "Error: the first forced zero conversion did not deintegrate through REFP"
end
if refn_check lt logic_mid
  echo "Error: the second forced zero conversion did not deintegrate through REFN"
end

* DONE must first rise for the queued result, after its own zero and signal phases
meas tran result_end when reference=0.85 fall=14
meas tran done_first when v(done)=0.85 rise=1
if done_first lt result_end
  echo "Error: DONE rose before the first result was finished"
end

let full_t1 = floor(full_t1_s / tclk + 0.5)
let half_t1 = floor(half_t1_s / tclk + 0.5)
if full_t1 ne 256
  echo "Error: the first calibration T1 is not 256 clocks"
end
if half_t1 ne 128
  echo "Error: the second calibration T1 is not 128 clocks"
end

let full_m = 16 * floor(full_t2_s / tclk + 0.5) - floor(full_t3_s / tclk + 1) + 1
let half_m = 16 * floor(half_t2_s / tclk + 0.5) - floor(half_t3_s / tclk + 1) + 1
let refp_m = 16 * floor(refp_t2_s / tclk + 0.5) - floor(refp_t3_s / tclk + 1) + 1
let refn_m = 16 * floor(refn_t2_s / tclk + 0.5) - floor(refn_t3_s / tclk + 1) + 1
let slope_error = full_m - half_m - 2048
let lag_twice = refp_m + refn_m
let bench_clocks = (time[last] - t_start) / tclk

print symmetry_counts error_counts_p350 error_counts_m350 slope_error lag_twice over_results calibration_failed bench_clocks
.endc

.end
