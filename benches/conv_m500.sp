fast-range conversion of -0.5 V about vcm, beyond full scale, zero and signal conversions, controller through d_cosim

.param vin_delta = -0.5
.include conversion.inc
.include conversion_measure.inc

.end
