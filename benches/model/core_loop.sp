op-amp offset, open-loop gain and loop bandwidth with the integrator load

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* loop injection in series with the non-inverting input
vcm_source vcm_clean 0 0.9
vinject vcm_clean vcm dc 0 ac 1

vfast fast_pad 0 {vddd}
rfast fast_pad fast 200
vslow slow_pad 0 0
rslow slow_pad slow 200
vreset reset_pad 0 0
rreset reset_pad reset 200
vclk clk_pad 0 0
rclk clk_pad clk 200
vdrive drive_pad 0 0.9
rdrive drive_pad drive 1k

xbias ibias nb_opamp nb_comp vdda 0 bias
xcore drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
xcmp int vcm_clean clk cmp nb_comp vdda 0 comparator

* bench-only inductor that closes the loop at dc
lbench int sum 1e12

.control
set num_threads=1

op
let offset = v(sum) - v(vcm)
let int_offset = v(int) - v(vcm)
echo "offset_v = $&offset"
echo "int_offset_v = $&int_offset"

ac dec 20 1 1g
let input_difference = v(vcm) - v(sum)
let open_loop_db = db(v(int) / input_difference)
let loop_db = db(v(sum) / input_difference)
let gain_db = -1e30
let ugf_hz = -1e30
meas ac gain_db find open_loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
.endc

.end
