fast-range conversion of -0.3 V about vcm, zero and signal conversions, controller through d_cosim

.param vin_delta = -0.3
.include conversion.inc
.include conversion_measure.inc

.end
