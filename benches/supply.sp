analog supply current while converting +0.35 V in the fast range

.param vin_delta = 0.35
.param supply_clocks = 400
.include conversion.inc

* the window covers reset, T1 and T2 of the zero conversion and part of the signal conversion
.tran 1n {t_start + supply_clocks*tclk} 0 5n
.meas tran vdda_avg avg i(vdda_source) from={t_start + 8*tclk} to={t_start + supply_clocks*tclk}
.meas tran idd_ua param='-vdda_avg*1e6'

.save i(vdda_source)

.end
