comparator preamp gain, bandwidth and noise referred to its input, reset closed and CLK low

.include fixture.inc

vdda_source vdda_pad 0 {vdd}
vclk_source clk_pad 0 0
vreset_source reset_q 0 {vddd}
vfast_source fast_q 0 {vddd}
vslow_source slow_q 0 0
vsel_vin_source sel_vin_q 0 {vddd}
vsel_vcm_source sel_vcm_q 0 0
vsel_refp_source sel_refp_q 0 0
vsel_refn_source sel_refn_q 0 0

* the test signal reaches INT through R_FAST and the closed reset switch
vin_source vin_pad 0 dc {vcm_level} ac 1

* the sparse solver, because KLU gives wrong .noise results
.options sparse

.control
set num_threads=1

* The operating point comes from a transient from rest, because gmin stepping can settle the kit's
* behavioural resistors at a false point. Its last microvolts do not matter to the gains.
optran 0 0 0 50n 20u 0
ac dec 20 1k 1g
let preamp_response = abs((v(xdut.xcmp.pre_p) - v(xdut.xcmp.pre_n)) / (v(xdut.int) - v(vcm)))
let preamp_gain = preamp_response[0]
let corner_gain = preamp_gain / sqrt(2)
let bandwidth_hz = -1
meas ac bandwidth_hz when preamp_response=$&corner_gain fall=1
echo "preamp_gain = $&preamp_gain"
echo "bandwidth_hz = $&bandwidth_hz"

* The op-amp follows VIN onto INT, so the output noise also holds the op-amp's and the bias's.
* Each device's integrated share is written out, and only the comparator's own are summed.
noise v(xdut.xcmp.pre_p, xdut.xcmp.pre_n) vin_source dec 20 1 1g 1
setplot noise2
print all > noise_totals.txt
.endc

.end
