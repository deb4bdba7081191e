reset of the integrator from 0.6 V left on C_INT by an over-range

.include $ROOT/design/bias.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/comparator.spice

.param tclk = {1/3.2768e6}
.param t_close = 10n
.param t_reset_end = {t_close + 16*tclk}

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
vcm_source vcm 0 0.9
vclk clk 0 0

* reset closes with the range switch open, as after an over-range
vfast fast_pad 0 0
rfast fast_pad fast 200
vslow slow_pad 0 0
rslow slow_pad slow 200
vreset reset_pad 0 pwl(0 0 {t_close} 0 {t_close + 0.5n} {vddd})
rreset reset_pad reset 200
vdrive drive_pad 0 0.9
rdrive drive_pad drive 1k

xbias ibias nb_opamp nb_comp vdda 0 bias
xint drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
xcmp int vcm clk cmp nb_comp vdda 0 comparator

* 0.6 V across C_INT at the start
.ic v(int)=1.5 v(sum)=0.9

* tight tolerances, because the residue is a few microvolts on a 0.6 V step
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.tran 2n 16u
.csparam t_close = {t_close}
.csparam t_reset_end = {t_reset_end}

.control
save int sum
run
let vcap = v(int) - v(sum)
let t_before = t_close - 1e-9
meas tran vcap_start find vcap at=$&t_before
meas tran vcap_reset_end find vcap at=$&t_reset_end
meas tran vcap_settled find vcap at=15e-6
let residue_uv = abs(vcap_reset_end - vcap_settled) * 1e6
print residue_uv
.endc

.end
