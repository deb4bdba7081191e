leakage into SUM with the op-amp at each rail, SUM a millivolt either side of its level in a conversion

.include fixture.inc

vdda_source vdda_pad 0 {vdd}
vclk_source clk_pad 0 0
vreset_source reset_q 0 0
vfast_source fast_q 0 0
vslow_source slow_q 0 {vddd}
vsel_vin_source sel_vin_q 0 {vddd}
vsel_vcm_source sel_vcm_q 0 0
vsel_refp_source sel_refp_q 0 0
vsel_refn_source sel_refn_q 0 0
vin_source vin_pad 0 {vcm_level}

* The reset switch is open and C_INT carries nothing at dc, so the op-amp runs open loop and INT
* sits at a rail. R_SLOW then carries only the leakage into SUM, which leaves its drop across it.
* opamp_offset comes from the core_dc run, so SUM straddles the level that the op-amp holds.
.csparam low_level = {vcm_level + opamp_offset - 1m}
.csparam high_level = {vcm_level + opamp_offset + 1m}

.control
set num_threads=1
save vcm xdut.sum xdut.int xdut.drive

foreach level low_level high_level
  let drive_level = {$level}
  alter vin_source dc = $&drive_level
  op
  let vint = v(xdut.int)
  let drop = v(xdut.sum) - v(xdut.drive)
  echo "leakage_{$level}_int_v = $&vint"
  echo "leakage_{$level}_drop_v = $&drop"
end
.endc

.end
