import math

import numpy as np
import pytest

from model import blocks, controller, sweeps
from model.controller import Calibration
from model.converter import Converter
from model.parameters import CLOCK_S, VCM, VREF, from_blocks, resistor_factor, resistor_tc1

R_FAST = 1.0e6
R_SLOW = 16.0e6
C_INT = 100e-12


def ideal_blocks(capacitance=C_INT, temp=25.0, offset=0.0, swing=(0.35, 1.45)):
    """Block results of a converter without offsets, lag, injection or leakage, at the resistors' tnom."""
    sweep = np.arange(0.45, 1.35001, 0.025)
    results = {"corner": "ideal", "temp": temp, "header": "none", "sheet_resistance": 2000.0,
               "core_loop": {"offset_v": offset, "gain_db": 100.0, "ugf_hz": 2.7e6},
               "core_swing": {"swing_low_v": swing[0], "swing_high_v": swing[1]},
               "comparator": {"offset_v": 0.0, "memory_v": 0.0, "delay_rise_s": 3e-9, "delay_fall_s": 3e-9},
               "comparator_ac": {"preamp_gain": 17.0, "bandwidth_hz": 1e12, "noise_rms_v": 20e-6}}
    dc = {}
    pulses = {}
    for range_, resistance in (("fast", R_FAST), ("slow", R_SLOW)):
        dc[f"current_vcm_{range_}"] = 0.0
        dc[f"current_refp_{range_}"] = VREF / resistance
        dc[f"current_refn_{range_}"] = -VREF / resistance
        dc[f"current_vin_{range_}"] = [sweep.tolist(), ((sweep - VCM) / resistance).tolist()]
        dc[f"leakage_{range_}"] = [[0.35, 0.9, 1.45], [0.0, 0.0, 0.0]]
        for path, sign in (("refp", -1), ("refn", 1)):
            pulses[f"step_{range_}_{path}_v"] = sign * (VREF + sign * offset) * CLOCK_S / (resistance * capacitance)
            pulses[f"lag_{range_}_{path}_clocks"] = 0.0
            pulses[f"release_{range_}_{path}_counts"] = 0.0
    results["core_dc"] = dc
    results["drive_step"] = pulses
    return results


def ideal_converter(**settings):
    return Converter(from_blocks(ideal_blocks(**settings)), calibration=Calibration(slope_error=0, lag=0))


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
    fast, _, _ = sweeps.linearity(converter, "fast", 9)
    slow, _, _ = sweeps.linearity(converter, "slow", 9)
    assert fast.value / sweeps.COUNT_V["fast"] < 0.02
    assert slow.value < 0.2e-6


def test_sinc_rejection_of_the_model_at_the_band_edge():
    converter = ideal_converter()
    worst = sweeps.rejection(converter, [50.25], np.arange(8) * math.pi / 4)
    assert worst.value == pytest.approx(46.06, abs=0.3)


def test_clipped_integrator_reaches_the_limit():
    # 70 pF puts the slow RC at 1.1 ms, so these inputs clip the op-amp during T1
    converter = ideal_converter(capacitance=70e-12)
    for level in (-0.030, -0.035, -0.045, -0.060, 0.030, 0.045):
        code, over = converter.result("slow", sweeps.constant(VCM + level))
        assert over, f"{level * 1e3:+.0f} mV read {code} without OVER"
        assert code == (controller.CODE_MIN if level < 0 else controller.CODE_MAX)


def test_offset_unbalances_the_reference_slopes_until_calibrated():
    converter = Converter(from_blocks(ideal_blocks(offset=1.0e-3)), calibration=Calibration(slope_error=0, lag=0))
    plus, _ = converter.result("fast", sweeps.constant(VCM + 0.35))
    minus, _ = converter.result("fast", sweeps.constant(VCM - 0.35))
    assert plus + minus < -8
    converter.calibrate()
    assert converter.calibration.slope_error == pytest.approx(2048 * 2 * 1.0e-3 / VREF, abs=2)
    plus, _ = converter.result("fast", sweeps.constant(VCM + 0.35))
    minus, _ = converter.result("fast", sweeps.constant(VCM - 0.35))
    assert abs(plus + minus) <= 2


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


def test_garbled_block_output_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.read_echoes("offset_v = 1.2.3\n")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_columns(tmp_path / "leakage_fast.dat")


def test_sheet_resistance_from_the_header(tmp_path):
    parameters = tmp_path / "parameters_res_high.spice"
    parameters.write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + x\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {parameters}\n")
    assert blocks.sheet_resistance(header) == 2300.0
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.sheet_resistance(header)
