* converter fixture of the whole-circuit benches: supplies, references, clock, reset, the analog top
* and the controller through d_cosim; a bench adds the sources of VIN, START, RANGE and CAL

.include $ROOT/design/taper_slope.spice

* sparse solver: the same codes for about 3 % less CPU; KLU breaks .noise, which no whole-circuit bench runs
.options klu

.param tclk = {1/3.2768e6}
.param vcm_level = 0.9
.param vref = 0.4
.param t_ramp = 5u
.param t_start = 12u

* supplies, ramped from zero
vdda_source vdda_pad 0 pwl(0 0 {t_ramp} {vdd})
rdda vdda_pad vdda 0.5
cdda vdda 0 2n
vddd_source vddd 0 pwl(0 0 {t_ramp} {vddd})

* bench references, each through its source impedance, and the input's source resistance
vcm_source vcm_pad 0 {vcm_level}
rvcm vcm_pad vcm 50
vrefp_source refp_pad 0 {vcm_level + vref}
rrefp refp_pad refp 20
vrefn_source refn_pad 0 {vcm_level - vref}
rrefn refn_pad refn 20
rvin vin_pad vin 100
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* clock with 1 ns edges
vclk_source clk_pad 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_pad clk 50

* controller reset
vrstn_source rstn_pad 0 pwl(0 0 {t_start - 2u} 0 {t_start - 2u + 1n} {vddd})

xdut vin vcm refp refn ibias clk cmp reset fast slow sel_vin sel_vcm sel_refp sel_refn vdda 0 taper_slope

* controller through d_cosim
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n input_load=1e-15
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/taper_slope_ctrl.vvp"] delay=100p

abridge_in [clk_pad rstn_pad start_pad range_pad cal_pad cmp] [clk_d rstn_d start_d range_d cal_d cmp_d] to_logic
actrl [clk_d rstn_d start_d range_d cal_d cmp_d]
+ [reset_d fast_d slow_d sel_vin_d sel_vcm_d sel_refp_d sel_refn_d done_d over_d busy_d calfail_d
+ code19_d code18_d code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] controller
abridge_out [reset_d fast_d slow_d sel_vin_d sel_vcm_d sel_refp_d sel_refn_d]
+ [reset_q fast_q slow_q sel_vin_q sel_vcm_q sel_refp_q sel_refn_q] to_analog
abridge_flags [done_d over_d busy_d calfail_d] [done over busy calfail] to_analog
abridge_code [code19_d code18_d code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [code19 code18 code17 code16 code15 code14 code13 code12 code11 code10
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog

* controller output drivers into the switch inputs
rreset reset_q reset 200
rfast fast_q fast 200
rslow slow_q slow 200
rsel_vin sel_vin_q sel_vin 200
rsel_vcm sel_vcm_q sel_vcm 200
rsel_refp sel_refp_q sel_refp 200
rsel_refn sel_refn_q sel_refn 200
