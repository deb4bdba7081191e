slow-range noise of the integrator core and the comparator preamp, for the sinc-weighted estimate

.include $ROOT/design/bias.spice
.include $ROOT/design/integrator.spice
.include $ROOT/design/comparator.spice

* the sparse solver, because KLU gives wrong .noise results
.options sparse

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
vcm_source vcm 0 0.9
vclk clk 0 0

* range and reset controls at vddd through their driver impedance
vslow slow_pad 0 {vddd}
rslow slow_pad slow 200
vfast fast_pad 0 0
rfast fast_pad fast 200
vreset reset_pad 0 0
rreset reset_pad reset 200

* drive through the source impedance of the matrix path
vdrive drive_pad 0 dc 0.9 ac 1
rdrive drive_pad drive 1k

xbias ibias nb_opamp nb_comp vdda 0 bias
xcore drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
xcmp int vcm clk cmp nb_comp vdda 0 comparator

* bench-only inductor that closes the loop at dc (resonance near 0.02 Hz)
lbench int sum 1e12

* a second comparator fed from a source, for the preamp referred to its own input
vpreamp preamp_in 0 dc 0.9 ac 1
xpreamp preamp_in vcm clk preamp_out nb_comp vdda 0 comparator

.control
save all

* r_slow from a 10 mV step at the operating point
alter vdrive dc = 0.91
op
let r_slow_ohm = (v(drive) - v(sum)) / abs(i(vdrive))
print r_slow_ohm
alter vdrive dc = 0.9

* r_slow * c_int from the ac gain at 100 Hz
ac lin 1 100 100
let rc_slow_s = 1 / (2 * pi * 100 * abs(v(int) / v(drive)))
print rc_slow_s
set rc_value = $&rc_slow_s

op
let int_offset_mv = (v(int) - v(vcm)) * 1000
print int_offset_mv
if abs(int_offset_mv) gt 5
  echo "Error: the integrator output sits more than 5 mV from vcm at the operating point"
end

* preamp gain at 1 kHz
ac lin 1 1k 1k
let preamp_gain = abs((v(xpreamp.pre_p) - v(xpreamp.pre_n)) / v(preamp_in))
print preamp_gain
set gain_value = $&preamp_gain

* densities for the post script, written beside the log
* The core is observed at the preamp output that INT drives, because the preamp's
* bandwidth limits the op-amp noise that reaches a decision. It is referred to DRIVE
* through the preamp gain and the ideal integrator, 1/(2 pi f RC), since the real
* integrator's gain collapses above the op-amp's bandwidth. The preamp's own noise
* is then counted twice, here and in its own term, which overstates the sum.
noise v(xcmp.pre_p, xcmp.pre_n) vdrive dec 20 1 100meg
setplot previous
let core_density = onoise_spectrum * 2 * pi * frequency * $rc_value / $gain_value
wrdata noise_core.dat core_density
noise v(xpreamp.pre_p, xpreamp.pre_n) vpreamp dec 20 1 1g
setplot previous
let preamp_density = onoise_spectrum / $gain_value
wrdata noise_preamp.dat preamp_density
.endc

.end
