op-amp loop gain and fast-range time constant with the integrator load

.include $ROOT/design/bias.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/comparator.spice

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* loop injection in series with the non-inverting input
vcm_source vcm_clean 0 0.9
vinject vcm_clean vcm dc 0 ac 1

* range and reset controls at vddd through their driver impedance
vfast fast_pad 0 {vddd}
rfast fast_pad fast 200
vslow slow_pad 0 0
rslow slow_pad slow 200
vreset reset_pad 0 0
rreset reset_pad reset 200

* comparator clock held low
vclk clk_pad 0 0
rclk clk_pad clk 200

* drive held at vcm through the source impedance of a matrix path
vdrive drive_pad 0 dc 0.9 ac 0
rdrive drive_pad drive 1k

xbias ibias nb_opamp nb_comp vdda 0 bias
xint drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
* the comparator threshold stays on the clean vcm, outside the injection
xcmp int vcm_clean clk cmp nb_comp vdda 0 comparator

* bench-only inductor that closes the loop at dc (resonance near 0.02 Hz)
lbench int sum 1e12

.control
set num_threads=1
save int sum vcm drive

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
wrdata loop_gain.dat loop_db loop_phase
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

* R_FAST * C_INT from the drive-to-output gain at 1 kHz
alter vinject acmag = 0
alter vdrive acmag = 1
ac lin 3 900 1100
let int_over_drive = vm(int) / vm(drive)
let drive_gain = -1e30
meas ac drive_gain find int_over_drive at=1000
if drive_gain < -1e29
  echo "Error: no drive-to-output gain at 1 kHz"
end
let rc_fast_us = 1e6 / (2 * pi * 1000 * drive_gain)
print rc_fast_us
.endc

.end
