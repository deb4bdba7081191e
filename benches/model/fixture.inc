* pins of the analog top as the converter fixture of the whole-circuit benches drives them; a deck adds
* vdda_source, vin_source, vclk_source and the sources behind the seven switch drivers

.include $ROOT/design/taper_slope.spice

.param tclk = {1/3.2768e6}
.param vcm_level = 0.9
.param vref = 0.4
.param refp_level = {vcm_level + vref}
.param refn_level = {vcm_level - vref}

* bench references and input, each through its source impedance
vcm_source vcm_pad 0 {vcm_level}
rvcm vcm_pad vcm 50
vrefp_source refp_pad 0 {refp_level}
rrefp refp_pad refp 20
vrefn_source refn_pad 0 {refn_level}
rrefn refn_pad refn 20
rvin vin_pad vin 100
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
rdda vdda_pad vdda 0.5
cdda vdda 0 2n
rclk clk_pad clk 50

* switch drivers
rreset reset_q reset 200
rfast fast_q fast 200
rslow slow_q slow 200
rsel_vin sel_vin_q sel_vin 200
rsel_vcm sel_vcm_q sel_vcm 200
rsel_refp sel_refp_q sel_refp 200
rsel_refn sel_refn_q sel_refn 200

* The top is the only instance, so every mismatch draw falls on the device that it reaches in the
* conversion benches. Bench elements stay on its pins.
xdut vin vcm refp refn ibias clk cmp reset fast slow sel_vin sel_vcm sel_refp sel_refn vdda 0 taper_slope
