switch matrix on-resistance of each drive path
.include $ROOT/design/switch_matrix.spice

vdda vdda 0 {vdd}
von on 0 {vddd}

* one matrix for each path and level, the other inputs at their own levels
.subckt ron_cell level sel_vin sel_vcm sel_refp sel_refn ctl vdda in_vin=0.9 in_vcm=0.9 in_refp=1.3 in_refn=0.5
vvin vin 0 {in_vin}
vvcm vcm 0 {in_vcm}
vrefp refp 0 {in_refp}
vrefn refn 0 {in_refn}
xmatrix vin vcm refp refn drive sel_vin sel_vcm sel_refp sel_refn vdda 0 switch_matrix
* 5 uA into the drive node for each volt of ctl
gtest 0 drive ctl 0 5e-6
etap level 0 drive 0 1
.ends ron_cell

vctl ctl 0 0

xvin_0p5 l_vin_0p5 on 0 0 0 ctl vdda ron_cell in_vin=0.5
xvin_0p9 l_vin_0p9 on 0 0 0 ctl vdda ron_cell in_vin=0.9
xvin_1p3 l_vin_1p3 on 0 0 0 ctl vdda ron_cell in_vin=1.3
xvcm_0p5 l_vcm_0p5 0 on 0 0 ctl vdda ron_cell in_vcm=0.5
xvcm_0p9 l_vcm_0p9 0 on 0 0 ctl vdda ron_cell in_vcm=0.9
xvcm_1p3 l_vcm_1p3 0 on 0 0 ctl vdda ron_cell in_vcm=1.3
xrefp_0p5 l_refp_0p5 0 0 on 0 ctl vdda ron_cell in_refp=0.5
xrefp_0p9 l_refp_0p9 0 0 on 0 ctl vdda ron_cell in_refp=0.9
xrefp_1p3 l_refp_1p3 0 0 on 0 ctl vdda ron_cell in_refp=1.3
xrefn_0p5 l_refn_0p5 0 0 0 on ctl vdda ron_cell in_refn=0.5
xrefn_0p9 l_refn_0p9 0 0 0 on ctl vdda ron_cell in_refn=0.9
xrefn_1p3 l_refn_1p3 0 0 0 on ctl vdda ron_cell in_refn=1.3

.control
set num_threads=1

* Ron in ohms from the slope between -5 uA and +5 uA, so that the source level cancels
dc vctl -1 1 2

let worst = 0
let best = 1e12
foreach path vin vcm refp refn
  foreach level 0p5 0p9 1p3
    let ron = (v(l_{$path}_{$level})[1] - v(l_{$path}_{$level})[0]) / 10e-6
    set name = "ron_{$path}_{$level}"
    echo "$name = $&ron"
    if ron > worst
      let worst = ron
    end
    if ron < best
      let best = ron
    end
  end
end
let ron_spread_max = worst - best
echo "ron_max = $&worst"
echo "ron_spread_max = $&ron_spread_max"

* each reference path at its own level
let ron_ref_difference = (v(l_refp_1p3)[1] - v(l_refp_1p3)[0] - v(l_refn_0p5)[1] + v(l_refn_0p5)[0]) / 10e-6
echo "ron_ref_difference = $&ron_ref_difference"
.endc

.end
