comparator decision delay, memory and supply current
.include $ROOT/design/bias.spice
.include $ROOT/design/comparator.spice

.param tclk = {1/3.2768e6}
.param t0 = {tclk/2}
.param vcm_level = 0.9
.param od_small = 50e-6
.param od_big = 10e-3

* supplies, the comparator on its own source for the current reading
vdda_comparator vdda 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

xbias ibias nb_opamp nb_comp vdda_bias 0 bias
cwire_nb_comp nb_comp 0 25f

* clock with 1 ns edges, first rising edge at t0
vclk_source clk_pad 0 pulse(0 {vddd} {t0} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_pad clk 50

* threshold and input through a source impedance
vinn_source inn_pad 0 {vcm_level}
rinn inn_pad inn 1k
cinn inn 0 50f
* each level is set 20 ns after the edge before the decision that reads it
vinp_source inp_pad 0 pwl(0 {vcm_level+od_big} {t0+20n} {vcm_level+od_big}
+ {t0+21n} {vcm_level-od_big} {t0+1*tclk+20n} {vcm_level-od_big}
+ {t0+1*tclk+21n} {vcm_level+od_small} {t0+2*tclk+20n} {vcm_level+od_small}
+ {t0+2*tclk+21n} {vcm_level-od_small} {t0+3*tclk+20n} {vcm_level-od_small}
+ {t0+3*tclk+21n} {vcm_level+od_small} {t0+4*tclk+20n} {vcm_level+od_small}
+ {t0+4*tclk+21n} {vcm_level-od_small} {t0+5*tclk+20n} {vcm_level-od_small}
+ {t0+5*tclk+21n} {vcm_level+od_big} {t0+6*tclk+20n} {vcm_level+od_big}
+ {t0+6*tclk+21n} {vcm_level-od_small} {t0+7*tclk+20n} {vcm_level-od_small}
+ {t0+7*tclk+21n} {vcm_level+od_small} {t0+8*tclk+20n} {vcm_level+od_small}
+ {t0+8*tclk+21n} {vcm_level-od_big} {t0+9*tclk+20n} {vcm_level-od_big}
+ {t0+9*tclk+21n} {vcm_level+od_small} {t0+10*tclk+20n} {vcm_level+od_small}
+ {t0+10*tclk+21n} {vcm_level-od_small} {t0+11*tclk+20n} {vcm_level-od_small}
+ {t0+11*tclk+21n} {vcm_level+od_big} {t0+12*tclk+20n} {vcm_level+od_big}
+ {t0+12*tclk+21n} {vcm_level-od_big} {t0+13*tclk+20n} {vcm_level-od_big}
+ {t0+13*tclk+21n} {vcm_level+od_small} {t0+14*tclk+20n} {vcm_level+od_small}
+ {t0+14*tclk+21n} {vcm_level-od_small} {t0+15*tclk+20n} {vcm_level-od_small}
+ {t0+15*tclk+21n} {vcm_level-od_small} {t0+16*tclk+20n} {vcm_level-od_small}
+ {t0+16*tclk+21n} {vcm_level+od_small} {t0+17*tclk+20n} {vcm_level+od_small}
+ {t0+17*tclk+21n} {vcm_level+od_small} {t0+18*tclk+20n} {vcm_level+od_small}
+ {t0+18*tclk+21n} {vcm_level-od_small})
rinp inp_pad inp 1k
cinp inp 0 50f

xcmp inp inn clk out nb_comp vdda 0 comparator
* controller input bridge and pin wire
cload out 0 20f

* A 50 uV input leaves under 1 mV at the latch, below what the default tolerances resolve
* in a node swinging 1.8 V, so the latch would decide on integration error.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.1n {20*tclk + tclk/2} 0 0.5n

.control
set num_threads=1
run

let tclk = 1/3.2768e6
let half = v(vdda)[0] / 2
let clk_half = vecmax(v(clk_pad)) / 2
* expected output of each decision, and the 50 uV decisions that change it, which are timed
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 0
compose timed values 0 0 1 1 1 1 0 1 1 0 1 1 0 0 1 1 0 1 0 1

let wrong_decisions = 0
let decision_ns_p50u = 0
let decision_ns_m50u = 0
let k = 0
while k lt 20
  let edge_number = k + 1
  meas tran edge_at when v(clk)=$&clk_half rise=$&edge_number
  let out_at = 0
  meas tran out_at when v(out)=$&half cross=1 td=$&edge_at
  let delay = (out_at - edge_at) * 1e9
  if delay lt 0
    let delay = tclk * 1e9
  end

  * read just after the decision, at the controller's falling edge and before the next edge
  foreach offset 20e-9 152e-9 300e-9
    let t_sample = edge_at + $offset
    meas tran level find v(out) at=$&t_sample
    let got = level gt half
    if got ne expected[k]
      let wrong_decisions = wrong_decisions + 1
    end
  end

  if timed[k] gt 0
    if expected[k] gt 0
      if delay gt decision_ns_p50u
        let decision_ns_p50u = delay
      end
    else
      if delay gt decision_ns_m50u
        let decision_ns_m50u = delay
      end
    end
  end
  let k = k + 1
end

let t_end = 19 * tclk
meas tran current_avg avg i(vdda_comparator) from=$&tclk to=$&t_end
let comparator_ua = -current_avg * 1e6
print decision_ns_p50u decision_ns_m50u wrong_decisions comparator_ua
.endc

.end
