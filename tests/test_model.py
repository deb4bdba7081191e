import copy
import dataclasses
import math

import numpy as np
import pytest

from model import blocks, controller, sweeps
from model.controller import Calibration
from model.converter import Comparator, Converter, Integrator
from model.measure import sinc_rejection_db
from model.parameters import (CLOCK_S, HELD, VCM, VREF, ParameterError, from_blocks, resistor_factor,
                              resistor_tc1)

R_FAST = 1.0e6
R_SLOW = 16.0e6
C_INT = 100e-12
SLOW_COUNT_V = VREF / 65536
NO_CORRECTION = Calibration(slope_error=0, lag=0)


def ideal_blocks(capacitance=C_INT, temp=25.0, offset=0.0, swing=(0.35, 1.45)):
    """Block results of a converter with no lag, injection or leakage, at the resistors' tnom.

    Each pin current is read with SUM at VCM plus the op-amp offset, as the op-amp holds it in the runs.
    """
    sweeps_v = {"fast": np.arange(0.45, 1.35001, 0.025), "slow": np.arange(0.87, 0.93001, 0.00125)}
    results = {"corner": "ideal", "temp": temp, "header": "none", "sheet_resistance": 2000.0,
               "core_leakage": {"leakage_high_level_int_v": 1.7, "leakage_high_level_drop_v": 0.0,
                                "leakage_low_level_int_v": 0.05, "leakage_low_level_drop_v": 0.0},
               "core_swing": {"opamp_offset_v": offset, "swing_low_v": swing[0], "swing_high_v": swing[1],
                              "mid_gain": 1e5, "loop_bandwidth_hz": 2.7e6},
               "comparator": {"offset_v": 0.0, "delay_rise_s": 3e-9, "delay_fall_s": 3e-9, "opamp_offset_v": offset},
               "comparator_ac": {"preamp_gain": 17.0, "bandwidth_hz": 1.65e6, "noise_rms_v": 20e-6}}
    dc = {}
    pulses = {"opamp_offset_v": offset}
    level = VCM + offset
    for range_, resistance in (("fast", R_FAST), ("slow", R_SLOW)):
        dc[f"offset_{range_}_v"] = offset
        dc[f"vcm_shift_{range_}_v"] = 0.0
        dc[f"current_refp_{range_}"] = (VCM + VREF - level) / resistance
        dc[f"current_refn_{range_}"] = (VCM - VREF - level) / resistance
        dc[f"sum_refp_{range_}_v"] = offset
        dc[f"sum_refn_{range_}_v"] = offset
        vin = sweeps_v[range_]
        dc[f"current_vin_{range_}"] = [vin.tolist(), ((vin - level) / resistance).tolist(), [level] * vin.size]
        for path, sign in (("refp", -1), ("refn", 1)):
            pulses[f"step_{range_}_{path}_v"] = sign * (VREF + sign * offset) * CLOCK_S / (resistance * capacitance)
            pulses[f"lag_{range_}_{path}_clocks"] = 0.0
            pulses[f"release_{range_}_{path}_counts"] = 0.0
    results["core_dc"] = dc
    results["drive_step"] = pulses
    return results


def converter_of(results, **changes):
    """A converter on these block results, with no preamp lag unless asked, and no corrections."""
    parameters = from_blocks(results)
    parameters = dataclasses.replace(parameters, **{"comparator_lag": 0.0, **changes})
    return Converter(parameters, calibration=NO_CORRECTION)


def ideal_converter(**settings):
    return converter_of(ideal_blocks(**settings))


def exact_result(conversion, range_):
    """A conversion's signed result in sixteenths between code transitions, with no corrections."""
    return controller.corrected(conversion.exact_magnitude, conversion.polarity, range_, NO_CORRECTION, exact=True)


def fast_code(converter, delta):
    zero = sweeps.zero_conversion(converter, "fast")
    return sweeps.exact_code(converter, "fast", zero, sweeps.constant(VCM + delta))


# temperature coefficient and parameters from the block runs

def test_resistor_coefficient_known_values():
    assert resistor_tc1(1700) == pytest.approx(-2.32e-3)
    assert resistor_factor(2000, 70) == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2)
    assert resistor_factor(2000, 25) == 1


def test_time_constant_carries_the_coefficient():
    cold = from_blocks(ideal_blocks(temp=0.0))
    hot = from_blocks(ideal_blocks(temp=70.0))
    assert cold.time_constant("fast") == pytest.approx(100e-6 * resistor_factor(2000, 0), rel=1e-6)
    assert hot.time_constant("slow") == pytest.approx(1.6e-3 * resistor_factor(2000, 70), rel=1e-6)


def test_capacitance_from_the_ramps_with_an_offset():
    parameters = from_blocks(ideal_blocks(offset=0.7e-3))
    assert parameters.capacitance == pytest.approx(C_INT, rel=1e-9)


def test_path_currents_are_referred_to_sum_at_its_held_level():
    # read with SUM 0.7 mV above VCM, each path must carry what it would with SUM at HELD
    parameters = from_blocks(ideal_blocks(offset=0.7e-3))
    for range_, resistance in (("fast", R_FAST), ("slow", R_SLOW)):
        paths = parameters.ranges[range_]
        assert paths.path_current["refp"] == pytest.approx((VCM + VREF - HELD) / resistance, rel=1e-9)
        assert paths.path_current["refn"] == pytest.approx((VCM - VREF - HELD) / resistance, rel=1e-9)
        assert paths.conductance == pytest.approx(1 / resistance, rel=1e-9)
        assert float(paths.vin_current(0.9125)) == pytest.approx((0.9125 - HELD) / resistance, rel=1e-6)


# known answers for each non-ideal parameter

def test_closing_lag_takes_its_share_of_t1():
    # a closing edge one clock late loses 0.35 / 0.4 of a count of T1, and the T2 edges of the zero
    # and the signal conversion cancel, so +0.35 V reads 14 sixteenths low
    late = ideal_blocks()
    for path in ("refp", "refn"):
        late["drive_step"][f"lag_fast_{path}_clocks"] = 1.0
    difference = fast_code(converter_of(late), 0.35) - fast_code(ideal_converter(), 0.35)
    assert difference == pytest.approx(-0.875 * 16, abs=0.1)


def test_fixed_closing_charge_shifts_every_result():
    # lags of opposite sign on REFP and REFN leave half a count of fixed charge at the start of T1,
    # which brings INT half a count nearer VCM as the same charge at its end does
    early = ideal_blocks()
    for path in ("refp", "refn"):
        step = early["drive_step"][f"step_fast_{path}_v"]
        early["drive_step"][f"lag_fast_{path}_clocks"] = -0.5 * abs(step) / step
    difference = fast_code(converter_of(early), 0.35) - fast_code(ideal_converter(), 0.35)
    assert difference == pytest.approx(-0.5 * 16, abs=0.1)


def test_release_adds_its_share_of_t1():
    # a count released after each pulse adds 0.35 / 0.4 of a count to T1, so +0.35 V reads 14 sixteenths high
    released = ideal_blocks()
    for path in ("refp", "refn"):
        released["drive_step"][f"release_fast_{path}_counts"] = 1.0
    difference = fast_code(converter_of(released), 0.35) - fast_code(ideal_converter(), 0.35)
    assert difference == pytest.approx(0.875 * 16, abs=0.1)


def test_fixed_edge_charge_shifts_every_result():
    # half a count of fixed charge at the end of T1 brings INT half a count nearer VCM
    injected = ideal_blocks()
    for path in ("refp", "refn"):
        step = injected["drive_step"][f"step_fast_{path}_v"]
        injected["drive_step"][f"release_fast_{path}_counts"] = 0.5 * abs(step) / step
    difference = fast_code(converter_of(injected), 0.35) - fast_code(ideal_converter(), 0.35)
    assert difference == pytest.approx(-0.5 * 16, abs=0.1)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_comparator_offset_moves_the_zero_result(offset):
    # the zero conversion ends where the comparator trips, offset over INT's step for one count from VCM
    converter = converter_of(ideal_blocks(), comparator_offset=offset)
    zero = sweeps.zero_conversion(converter, "fast")
    count_step = VREF * CLOCK_S / (R_FAST * C_INT)
    assert zero.polarity == int(offset < 0)
    assert exact_result(zero, "fast") == pytest.approx(16 * offset / count_step, abs=0.1)
    assert abs(zero.magnitude - abs(zero.exact_magnitude)) <= 2


def test_comparator_offset_from_the_block_run():
    results = ideal_blocks()
    results["comparator"]["offset_v"] = -1.5e-3
    assert from_blocks(results).comparator_offset == -1.5e-3


def test_preamp_lag_delays_the_t2_decision():
    # a 0.5 MHz preamp sees INT 1.043 clocks late, so a slow T2 from the threshold stops after its
    # second read and the crossing is seen that much late
    converter = converter_of(ideal_blocks(), comparator_lag=1 / (2 * math.pi * 0.5e6))
    lag_clocks = 1 / (2 * math.pi * 0.5e6) / CLOCK_S
    zero = sweeps.zero_conversion(converter, "slow")
    assert zero.t2 == 2
    assert zero.exact_magnitude == pytest.approx(32 * lag_clocks, abs=0.02)


def test_preamp_bandwidth_from_the_block_run():
    results = ideal_blocks()
    results["comparator_ac"]["bandwidth_hz"] = 0.5e6
    assert from_blocks(results).comparator_lag == pytest.approx(1 / (2 * math.pi * 0.5e6), rel=1e-12)


def test_leakage_integrates_over_t1():
    # 1 pA into SUM for 65536 clocks moves INT by 1 pA * 16 MOhm * 65536 / 0.4 V = 2.62 slow counts
    results = ideal_blocks()
    for side in ("high", "low"):
        results["core_leakage"][f"leakage_{side}_level_drop_v"] = 1e-12 * R_SLOW
    zero = sweeps.zero_conversion(converter_of(results), "slow")
    assert zero.polarity == 0
    assert zero.exact_magnitude / 32 == pytest.approx(1e-12 * R_SLOW * 65536 / VREF, abs=0.005)


def test_finite_gain_bends_the_t1_ramp():
    # with SUM at VCM - vcap / (1 + A), C dvcap/dt = -(I + G vcap / (1 + A)) and INT = vcap A / (1 + A)
    results = ideal_blocks()
    results["core_swing"]["mid_gain"] = 1000.0
    converter = converter_of(results)
    gain = 1000.0
    current = 0.35 / R_FAST
    duration = 256 * CLOCK_S
    time_constant = C_INT * (1 + gain) * R_FAST
    vcap = -current * (1 + gain) * R_FAST * (1 - math.exp(-duration / time_constant))
    signal = converter.conversion("fast", "vin", 256, vin=sweeps.constant(VCM + 0.35))
    assert signal.vint_t1 == pytest.approx(vcap * gain / (1 + gain), abs=5e-6)
    assert abs(signal.vint_t1 + current * duration / C_INT) > 300e-6


def test_opamp_offset_starts_int_off_vcm_and_drives_the_vcm_path():
    # with 1 mV of offset the VCM path draws -1 mV / R_FAST, so T1 of 16 clocks adds 16 * 1 mV * Tclk / RC
    converter = converter_of(ideal_blocks(offset=1e-3))
    zero = converter.conversion("fast", "vcm", 16)
    assert zero.vint_t1 == pytest.approx(1e-3 + 1e-3 * 16 * CLOCK_S / (R_FAST * C_INT), abs=0.2e-6)


def test_t2_is_read_on_rising_edges():
    # a quarter count below the threshold is seen at the first rising edge, half a clock into T2
    converter = ideal_converter()
    quarter = 0.25 * SLOW_COUNT_V
    signal = converter.conversion("slow", "vin", 65536, vin=sweeps.constant(VCM + quarter))
    assert signal.polarity == 0
    assert signal.t2 == 1
    assert signal.exact_magnitude == pytest.approx(32 * 0.25, abs=0.05)


def test_comparator_noise_has_its_rms():
    # a level one sigma above the threshold reads high with the probability of a unit normal below 1
    parameters = dataclasses.replace(from_blocks(ideal_blocks()), comparator_noise=20e-6)
    comparator = Comparator(parameters, np.random.default_rng(3))
    decisions = comparator.decide(np.full(40000, VCM + 20e-6))
    assert decisions.mean() == pytest.approx(0.5 * (1 + math.erf(1 / math.sqrt(2))), abs=0.01)


def test_swing_clips_int():
    integrator = Integrator(from_blocks(ideal_blocks(swing=(0.35, 1.45))), "fast")
    assert float(integrator.output(-0.8)) == 0.35
    assert float(integrator.output(0.8)) == 1.45


def test_decision_later_than_half_a_clock_fails():
    with pytest.raises(ValueError):
        converter_of(ideal_blocks(), comparator_delay=0.6 * CLOCK_S)


# whole conversions of an ideal converter

def test_fast_code_of_an_ideal_converter():
    code, over = ideal_converter().result("fast", sweeps.constant(VCM + 0.35))
    assert not over
    assert abs(code - 0.35 / VREF * 256 * 16) <= 1


def test_slow_code_of_an_ideal_converter_both_signs():
    converter = ideal_converter()
    for level in (0.02, -0.02):
        code, over = converter.result("slow", sweeps.constant(VCM + level))
        assert not over
        assert abs(code - level / VREF * 65536 * 16) <= 16


def test_ideal_converter_is_linear():
    converter = ideal_converter()
    fast = sweeps.linearity(converter, "fast", 9)
    slow = sweeps.linearity(converter, "slow", 9)
    assert fast.endpoints.value / sweeps.COUNT_V["fast"] < 0.02
    assert slow.endpoints.value < 0.2e-6


def test_linearity_takes_the_worst_calibration():
    converter = converter_of(ideal_blocks(offset=1e-3))
    right = Converter(converter.parameters).calibrate()
    wrong = Calibration(slope_error=right.slope_error + 6, lag=right.lag)
    alone = sweeps.linearity(converter, "slow", 9, [right]).endpoints.value
    both = sweeps.linearity(converter, "slow", 9, [wrong, right])
    assert both.endpoints.value > alone + 10e-6
    assert both.calibration == wrong
    assert sweeps.linearity(converter, "slow", 9, [right, wrong]).endpoints.value == both.endpoints.value


def test_noisy_calibrations_are_seeded():
    parameters = from_blocks(ideal_blocks(offset=1e-3))
    first = sweeps.noisy_calibrations(parameters, [1, 2, 3])
    assert sweeps.noisy_calibrations(parameters, [1, 2, 3]) == first


def test_rejection_at_the_worst_phase_matches_the_sinc():
    # at 55 Hz eight phases miss the peak, which the two quadrature responses find
    converter = ideal_converter()
    t1 = 65536 * CLOCK_S
    assert sweeps.rejection(converter, [55.0]).value == pytest.approx(sinc_rejection_db(55.0, t1), abs=0.02)
    assert sinc_rejection_db(55.0, t1) == pytest.approx(20.98, abs=0.01)
    assert sweeps.rejection(converter, [50.25]).value == pytest.approx(sinc_rejection_db(50.25, t1), abs=0.05)


def test_clipped_integrator_reaches_the_limit():
    # 70 pF puts the slow RC at 1.1 ms, so these inputs clip the op-amp during T1
    converter = converter_of(ideal_blocks(), capacitance=70e-12)
    for level in (-0.030, -0.035, -0.045, -0.060, 0.030, 0.045):
        code, over = converter.result("slow", sweeps.constant(VCM + level))
        assert over, f"{level * 1e3:+.0f} mV read {code} without OVER"
        assert code == (controller.CODE_MIN if level < 0 else controller.CODE_MAX)


def test_offset_unbalances_the_reference_slopes_until_calibrated():
    converter = converter_of(ideal_blocks(offset=1.0e-3))
    plus, _ = converter.result("fast", sweeps.constant(VCM + 0.35))
    minus, _ = converter.result("fast", sweeps.constant(VCM - 0.35))
    assert plus + minus < -8
    converter.calibrate()
    assert converter.calibration.slope_error == pytest.approx(2048 * 2 * 1.0e-3 / VREF, abs=2)
    plus, _ = converter.result("fast", sweeps.constant(VCM + 0.35))
    minus, _ = converter.result("fast", sweeps.constant(VCM - 0.35))
    assert abs(plus + minus) <= 2


# controller arithmetic

def test_forced_zero_conversions_follow_the_controller():
    assert controller.T1_FORCED_CLOCKS == 16
    assert controller.T3_FORCED_LIMIT == 240
    converter = converter_of(ideal_blocks(offset=1e-3))
    converter.calibrate()
    full, half, zero_refp, zero_refn = converter.calibration_steps
    ramp = 1e-3 * CLOCK_S / (R_FAST * C_INT)
    assert full.vint_t1 == pytest.approx(1e-3 + 256 * (VREF + 1e-3) * CLOCK_S / (R_FAST * C_INT), rel=1e-4)
    assert half.vint_t1 == pytest.approx(1e-3 + 128 * (VREF + 1e-3) * CLOCK_S / (R_FAST * C_INT), rel=1e-4)
    for zero in (zero_refp, zero_refn):
        assert zero.vint_t1 == pytest.approx(1e-3 + 16 * ramp, abs=0.2e-6)
    assert (zero_refp.polarity, zero_refn.polarity) == (1, 0)


def test_forced_residue_returns_a_12_mv_comparator_offset():
    # the forced REFP conversion starts 12 mV below the threshold, and its T3 at a sixteenth of a
    # count a clock needs about 130 clocks, inside 240 and past the old 112
    converter = converter_of(ideal_blocks(), comparator_offset=12e-3)
    converter.calibration = Calibration(slope_error=77, lag=99)
    calibration = converter.calibrate()
    zero_refp = converter.calibration_steps[2]
    assert 112 < zero_refp.t3 < 240
    assert not zero_refp.limit_hit
    assert abs(calibration.slope_error) <= 1
    assert abs(calibration.lag) <= 2


def test_magnitude_in_32nds():
    assert controller.magnitude("fast", 10, 8) == 320 - 16 + 3
    assert controller.magnitude("slow", 10, 0) == 288


def test_calibration_keeps_old_values_out_of_range():
    previous = Calibration(slope_error=4, lag=-1)
    assert controller.calibrated(8200, 4100, 10, 12, False, previous) == Calibration(slope_error=2, lag=11)
    assert controller.calibrated(8200, 4100, 10, 12, True, previous) == previous
    assert controller.calibrated(8200, 4100, 600, 600, False, previous) == previous
    assert controller.calibrated(12400, 4100, 10, 12, False, previous) == previous


def test_rounding_of_the_corrections():
    calibration = Calibration(slope_error=0, lag=0)
    assert controller.corrected(64, 0, "fast", calibration) == 32
    assert controller.corrected(64, 1, "fast", calibration) == -32
    assert controller.corrected(63, 0, "fast", calibration) == 32
    assert controller.corrected(64, 1, "slow", Calibration(slope_error=0, lag=1)) == -40


# block figures that are missing or implausible

def spoiled(run, name, value):
    results = copy.deepcopy(ideal_blocks())
    if value is None:
        del results[run][name]
    else:
        results[run][name] = value
    return results


@pytest.mark.parametrize("run, name, value, message", [
    ("core_dc", "current_refp_fast", None, "gave no current_refp_fast"),
    ("comparator_ac", "bandwidth_hz", None, "gave no bandwidth_hz"),
    ("core_swing", "mid_gain", float("nan"), "not a finite number"),
    ("core_swing", "mid_gain", "7900", "not a finite number"),
    ("core_dc", "current_refp_slow", -VREF / R_SLOW, "REFP must drive current into SUM"),
    ("drive_step", "step_fast_refn_v", -1.2e-3, "REFN pulse up"),
    ("core_dc", "current_refp_slow", 2 * VREF / R_SLOW, "ratio of R_SLOW to R_FAST"),
    ("core_swing", "loop_bandwidth_hz", 270e6, "loop unity-gain frequency"),
    ("core_swing", "mid_gain", 100.0, "op-amp gain"),
    ("core_swing", "swing_low_v", 0.7, "op-amp swing"),
    ("comparator", "offset_v", 30e-3, "comparator offset"),
    ("comparator_ac", "noise_rms_v", 2e-3, "comparator noise"),
    ("drive_step", "lag_slow_refp_clocks", 12.0, "lag"),
    ("core_dc", "vcm_shift_slow_v", 5e-3, "VCM lies 5 mV from its pad"),
    ("core_dc", "sum_refn_fast_v", 3e-3, "SUM moved 3 mV"),
    ("core_leakage", "leakage_low_level_drop_v", None, "gave no leakage_low_level_drop_v"),
    ("drive_step", "release_fast_refn_counts", None, "gave no release_fast_refn_counts"),
])
def test_missing_or_implausible_figure_fails(run, name, value, message):
    with pytest.raises(ParameterError, match=message):
        from_blocks(spoiled(run, name, value))


def test_reference_currents_far_from_a_ratio_of_16_fail():
    # a common 2 nA on both slow paths leaves R_SLOW alone but puts the REFP ratio near 14.8
    results = ideal_blocks()
    for path in ("refp", "refn"):
        results["core_dc"][f"current_{path}_slow"] += 2e-9
    with pytest.raises(ParameterError, match="fast-to-slow ratio of the REFP current of 14.8"):
        from_blocks(results)


def test_ideal_reference_currents_have_a_ratio_of_16():
    parameters = from_blocks(ideal_blocks())
    for path in ("refp", "refn"):
        ratio = parameters.ranges["fast"].path_current[path] / parameters.ranges["slow"].path_current[path]
        assert ratio == pytest.approx(16, rel=1e-9)


def test_missing_block_run_fails():
    results = ideal_blocks()
    del results["comparator_ac"]
    with pytest.raises(ParameterError, match="no results of the block run comparator_ac"):
        from_blocks(results)


def test_capacitance_far_from_100_pf_fails():
    with pytest.raises(ParameterError, match="C_INT"):
        from_blocks(ideal_blocks(capacitance=50e-12))


def test_ramps_that_disagree_on_capacitance_fail():
    results = ideal_blocks()
    results["drive_step"]["step_slow_refp_v"] *= 1.01
    with pytest.raises(ParameterError, match="spreads"):
        from_blocks(results)


def test_r_fast_far_from_1_mohm_fails():
    results = ideal_blocks()
    for path in ("refp", "refn"):
        for range_ in ("fast", "slow"):
            results["core_dc"][f"current_{path}_{range_}"] /= 2
            results["drive_step"][f"step_{range_}_{path}_v"] /= 2
        results["core_dc"]["current_vin_fast"][1] = [current / 2 for current in results["core_dc"]["current_vin_fast"][1]]
    with pytest.raises(ParameterError, match="R_FAST"):
        from_blocks(results)


def test_leakage_of_a_nanoamp_fails():
    results = ideal_blocks()
    results["core_leakage"]["leakage_low_level_drop_v"] = 1e-9 * R_SLOW
    with pytest.raises(ParameterError, match="leakage"):
        from_blocks(results)


def test_vin_current_that_does_not_rise_fails():
    results = ideal_blocks()
    currents = results["core_dc"]["current_vin_fast"][1]
    currents[10], currents[11] = currents[11], currents[10]
    with pytest.raises(ParameterError, match="does not rise"):
        from_blocks(results)


@pytest.mark.parametrize("run, name", [("drive_step", "opamp_offset_v"), ("core_dc", "offset_slow_v")])
def test_block_runs_that_disagree_on_the_offset_fail(run, name):
    results = ideal_blocks(offset=0.5e-3)
    results[run][name] = 0.5e-3 + 60e-6
    with pytest.raises(ParameterError, match="disagree on the op-amp offset by 60.0 uV"):
        from_blocks(results)
    results[run][name] = 0.5e-3 + 40e-6
    from_blocks(results)


# block run outputs

def test_garbled_block_output_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.read_echoes("offset_v = 1.2.3\n")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_columns(tmp_path / "leakage.dat", 2)


def test_data_file_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "leakage.dat"
    path.write_text("0.4 1e-7 3\n0.9 1e-7 3\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_columns(path, 2)
    path.write_text("0.4 1e-7\n0.9 nan\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_columns(path, 2)


def test_gmin_stepping_that_hands_over_is_no_failure():
    assert blocks.STEPPING.match("Warning: Dynamic gmin stepping failed")
    assert blocks.STEPPING.match("Warning: singular matrix:  check node xdut.xcore.net_251_635_89_45")
    assert not blocks.STEPPING.match("Error: no convergence in gmin stepping")
    assert blocks.FAILURE.search("dc simulation(s) aborted")


def test_sheet_resistance_from_the_header(tmp_path):
    parameters = tmp_path / "parameters_res_high.spice"
    parameters.write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + x\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {parameters}\n")
    assert blocks.sheet_resistance(header) == 2300.0
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.sheet_resistance(header)


def test_nmrr_by_hand_takes_the_worst_phase(tmp_path, capsys):
    # make nmrr runs the same quadrature method: 55 Hz reads the sinc's 20.98 dB, not eight phases' 21.40
    import json
    from model.__main__ import main

    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(ideal_blocks()))
    assert main(["--blocks", str(path), "--nmrr", "--f", "55:55", "--plots", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["nmrr_db"]) == pytest.approx(20.98, abs=0.03)
