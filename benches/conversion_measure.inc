.tran 1n {t_stop} 0 20n
.csparam vin_delta = {vin_delta}
.csparam t_stop = {t_stop}
.csparam tclk = {tclk}

.control
set num_threads=1
save done over sel_vin sel_refp sel_refn vcm xdut.int
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19

* run until DONE, then 50 ns more so that the code word has settled
stop when v(done) > 0.85
run
let logic_mid = 0.85
let last = length(time) - 1
let t_hold = time[last] + 50e-9
delete all
stop when time > $&t_hold
resume

* result word at the end of the run
let last = length(time) - 1
let done_end = v(done)[last]
if done_end lt logic_mid
  echo "Error: DONE never rose, so the controller did not run or did not finish"
end
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let code = code + weight * (v(code$bit)[last] gt logic_mid)
  let weight = weight * 2
end
let code = code - 524288 * (v(code19)[last] gt logic_mid)
let over = v(over)[last] gt logic_mid
let saturated = (code eq 524287) + (code eq -524288)

let code_counts = code / 16
let ideal_counts = vin_delta / 0.4 * 256
let error_counts = code_counts - ideal_counts

* phase lengths from the reference selects
* the zero conversion comes first: its T2 and T3 are the first two pulses, the signal's the next two
let reference = v(sel_refp) + v(sel_refn)
meas tran zero_t2_s trig reference val=0.85 rise=1 targ reference val=0.85 fall=1
meas tran zero_t3_s trig reference val=0.85 rise=2 targ reference val=0.85 fall=2
meas tran signal_t2_s trig reference val=0.85 rise=3 targ reference val=0.85 fall=3

* a T2 that ends at its limit skips T3
let signal_t3_s = 0
if over eq 0
  meas tran signal_t3_s trig reference val=0.85 rise=4 targ reference val=0.85 fall=4
end
meas tran zero_t2_start when reference=0.85 rise=1
let zero_t2_mid = zero_t2_start + zero_t2_s / 2
meas tran zero_refp find v(sel_refp) at=$&zero_t2_mid

let zero_t2 = floor(zero_t2_s / tclk + 0.5)
let zero_t3 = floor(zero_t3_s / tclk + 1)
let zero_sign = 1 - 2 * (zero_refp gt logic_mid)
let zero_counts = zero_sign * (16 * zero_t2 - zero_t3 + 1) / 16
let offset_before_mv = zero_counts * 1000 * 0.4 / 256
let offset_after_mv = error_counts * 1000 * 0.4 / 256
let t2_clocks = floor(signal_t2_s / tclk + 0.5)
let t3_clocks = floor(signal_t3_s / tclk + 1) * (1 - over)

* integrator at the end of the signal T1
* read 2 ns early, because the VCM path closing at the end of T1 kicks the vcm pin
meas tran t1_end when v(sel_vin)=0.85 fall=1
let t1_read = t1_end - 2e-9
meas tran vint_t1 find v(xdut.int) at=$&t1_read
meas tran vcm_t1 find v(vcm) at=$&t1_read
let vint_t1_mv = (vint_t1 - vcm_t1) * 1000

print code_counts ideal_counts error_counts offset_before_mv offset_after_mv vint_t1_mv t2_clocks t3_clocks over saturated
.endc
