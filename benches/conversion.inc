.include converter.inc

.param clocks = 1240
.param t_stop = {t_start + clocks*tclk}

* input and controller pins of one result
vin_source vin_pad 0 {vcm_level + vin_delta}
vstart_source start_pad 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vddd} {t_start + 2*tclk} {vddd} {t_start + 2*tclk + 1n} 0)
vrange_source range_pad 0 0
vcal_source cal_pad 0 0
