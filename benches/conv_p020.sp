fast-range conversion of +0.02 V about vcm, zero and signal conversions, controller through d_cosim

.param vin_delta = 0.02
.include conversion.inc
.include conversion_measure.inc

.end
