comparator preamp gain, bandwidth and noise referred to its input

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
vcm_source vcm 0 0.9
vinput input 0 dc 0.9 ac 1
vclk clk 0 0

xbias ibias nb_opamp nb_comp vdda 0 bias
xcmp input vcm clk cmp nb_comp vdda 0 comparator

* the sparse solver, because KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
ac dec 20 1k 1g
let preamp_response = abs((v(xcmp.pre_p) - v(xcmp.pre_n)) / v(input))
let preamp_gain = preamp_response[0]
let corner_gain = preamp_gain / sqrt(2)
let bandwidth_hz = -1
meas ac bandwidth_hz when preamp_response=$&corner_gain fall=1
echo "preamp_gain = $&preamp_gain"
echo "bandwidth_hz = $&bandwidth_hz"
set gain_value = $&preamp_gain
noise v(xcmp.pre_p, xcmp.pre_n) vinput dec 20 1 1g
setplot noise2
let noise_rms = onoise_total / $gain_value
echo "noise_rms_v = $&noise_rms"
.endc

.end
