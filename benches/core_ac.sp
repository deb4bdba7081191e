op-amp loop gain of the drawn integrator core with the comparator load

.include $ROOT/design/integrator.spice
.include $ROOT/design/comparator.spice

vdda_source vdda 0 {vdd}

* bench bias, 10 uA into one bias unit for each block
vbias_rail bias_rail 0 {vdd}
ibias_opamp bias_rail nb_opamp 10u
xdiode_opamp nb_opamp nb_opamp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias_comp bias_rail nb_comp 10u
xdiode_comp nb_comp nb_comp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop injection in series with the non-inverting input
vcm_source vcm_clean 0 0.9
vinject vcm_clean vcm dc 0 ac 1

* fast range closed, slow range and reset open
vfast fast_pad 0 {vddd}
rfast fast_pad fast 200
vslow slow_pad 0 0
rslow slow_pad slow 200
vreset reset_pad 0 0
rreset reset_pad reset 200

* comparator clock held low
vclk clk_pad 0 0
rclk clk_pad clk 200

* drive held at vcm through 1 kOhm
vdrive drive_pad 0 0.9
rdrive drive_pad drive 1k

xint drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
* the comparator threshold stays on the clean vcm, outside the injection
xcmp int vcm_clean clk cmp nb_comp vdda 0 comparator

* bench-only inductor that closes the loop at dc (resonance near 0.02 Hz)
lbench int sum 1e12

.control
set num_threads=1
save int sum vcm

op
let int_offset_mv = (v(int) - 0.9) * 1000
print int_offset_mv
if abs(int_offset_mv) > 5
  echo "Error: int_offset_mv is beyond 5 mV, so the loop measurements are void"
end

* loop gain T = v(sum) / (v(vcm) - v(sum)), the return ratio at the + input
ac dec 20 1 1g
let input_difference = v(vcm) - v(sum)
let open_loop = v(int) / input_difference
let loop_gain = v(sum) / input_difference
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let open_loop_db = db(open_loop)
let gain_db = -1e30
let ugf_hz = -1e30
let ugf_phase = -1e30
meas ac gain_db find open_loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac ugf_phase find loop_phase when loop_db=0 fall=1
if gain_db < -1e29
  echo "Error: gain_db found no value at 1 Hz"
end
if ugf_hz < -1e29
  echo "Error: the loop gain never falls through 0 dB"
end
if ugf_phase < -1e29
  echo "Error: no loop phase at the unity-gain frequency"
end
* wrap the crossover phase into (-360, 0], so that a loop that has turned
* the wrong way reads as a small or negative margin
let ugf_phase = ugf_phase - 360 * ceil(ugf_phase / 360)
let phase_margin_deg = 180 + ugf_phase
let ugf_mhz = ugf_hz / 1e6
print phase_margin_deg ugf_mhz
.endc

.end
