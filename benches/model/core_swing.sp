op-amp output swing with the integrator load, SUM held either side of VCM

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
vcm_source vcm 0 0.9
vsum_force sum 0 0.88
vdrive drive 0 0.9
vreset reset 0 0
vfast fast 0 0
vslow slow 0 {vddd}
vclk clk 0 0

xbias ibias nb_opamp nb_comp vdda 0 bias
xcore drive vcm sum int reset fast slow nb_opamp vdda 0 integrator
xcmp int vcm clk cmp nb_comp vdda 0 comparator

.control
set num_threads=1
op
let swing_high = v(int)
echo "swing_high_v = $&swing_high"
alter vsum_force dc = 0.92
op
let swing_low = v(int)
echo "swing_low_v = $&swing_low"
.endc

.end
