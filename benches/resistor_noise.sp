lone res_xhigh_po unit in .noise, to show that the kit's resistor body is silent

.options sparse
ifeed 0 a dc 100n ac 1
xunit a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135

.control
op
let r_unit_ohm = v(a) / 100e-9
print r_unit_ohm
noise v(a) ifeed dec 1 10 100
setplot noise1
let simulated_nv = onoise_spectrum[0] * 1e9
let thermal_nv = sqrt(4 * 1.380649e-23 * (27 + 273.15) * op1.r_unit_ohm) * 1e9
print simulated_nv thermal_nv
.endc

.end
