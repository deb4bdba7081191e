core with SUM and INT held by sources: leakage into SUM and the drive path resistances

vdda_source vdda 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* bench references and input through the source impedances of the conversion benches
vcm_source vcm_pad 0 0.9
rvcm vcm_pad vcm 50
vrefp_source refp_pad 0 1.3
rrefp refp_pad refp 20
vrefn_source refn_pad 0 0.5
rrefn refn_pad refn 20
vin_source vin_pad 0 0.9
rvin vin_pad vin 100

* the op-amp output drives vint_force, so INT can be swept across the swing
vsum_force sum 0 0.9
vint_force int 0 0.9

vsel_vin sel_vin 0 0
vsel_vcm sel_vcm 0 {vddd}
vsel_refp sel_refp 0 0
vsel_refn sel_refn 0 0
vreset reset 0 0
vfast fast 0 {vddd}
vslow slow 0 0

xbias ibias nb_opamp nb_comp vdda 0 bias
xswitch vin vcm refp refn drive sel_vin sel_vcm sel_refp sel_refn vdda 0 switch_matrix
xcore drive vcm sum int reset fast slow nb_opamp vdda 0 integrator

.csparam logic_high = {vddd}

.control
set num_threads=1

* fast range: leakage across the swing with DRIVE at VCM, then each path
alter vfast dc = $&logic_high
alter vslow dc = 0

dc vint_force 0.35 1.45 0.05
let leakage = i(vsum_force)
wrdata leakage_fast.dat leakage
alter vint_force dc = 0.9

op
let current_vcm = i(vsum_force)
echo "current_vcm_fast = $&current_vcm"
alter vsel_vcm dc = 0
alter vsel_refp dc = $&logic_high
op
let current_refp = i(vsum_force)
echo "current_refp_fast = $&current_refp"
alter vsel_refp dc = 0
alter vsel_refn dc = $&logic_high
op
let current_refn = i(vsum_force)
echo "current_refn_fast = $&current_refn"
alter vsel_refn dc = 0
alter vsel_vin dc = $&logic_high
dc vin_source 0.45 1.35 0.025
let current_vin = i(vsum_force)
wrdata current_vin_fast.dat current_vin
alter vsel_vin dc = 0
alter vsel_vcm dc = $&logic_high

* slow range, the same
alter vfast dc = 0
alter vslow dc = $&logic_high

dc vint_force 0.35 1.45 0.05
let leakage = i(vsum_force)
wrdata leakage_slow.dat leakage
alter vint_force dc = 0.9

op
let current_vcm = i(vsum_force)
echo "current_vcm_slow = $&current_vcm"
alter vsel_vcm dc = 0
alter vsel_refp dc = $&logic_high
op
let current_refp = i(vsum_force)
echo "current_refp_slow = $&current_refp"
alter vsel_refp dc = 0
alter vsel_refn dc = $&logic_high
op
let current_refn = i(vsum_force)
echo "current_refn_slow = $&current_refn"
alter vsel_refn dc = 0
alter vsel_vin dc = $&logic_high
dc vin_source 0.45 1.35 0.025
let current_vin = i(vsum_force)
wrdata current_vin_slow.dat current_vin
alter vsel_vin dc = 0
alter vsel_vcm dc = $&logic_high
.endc

.end
