import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import agreement, blocks, sweeps
from model.converter import Converter
from model.parameters import VCM, check_offsets, from_blocks

NMRR_BAND = (49.75, 50.25)
NMRR_FREQUENCIES = 5
NOISE_SEED = 1
NOISE_RECORDS = 16
FAST_POINTS = 33
SLOW_POINTS = 41
# calibrations with the comparator's noise, as a part calibrates; the INL is the worst over them
CALIBRATION_SEEDS = range(1, 21)


def figure(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def band(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected LOW:HIGH in Hz, got '{text}'") from None
    if not 0 < low <= high:
        raise argparse.ArgumentTypeError(f"expected 0 < LOW <= HIGH, got '{text}'")
    return low, high


def calibrated_converter(parameters, noise_seed=None):
    converter = Converter(parameters, noise_seed=noise_seed)
    converter.calibrate()
    return converter


def print_parameters(parameters, converter, blocks_results=None):
    if blocks_results is not None:
        readings = check_offsets(blocks_results).values()
        figure("offset_spread_uv", (max(readings) - min(readings)) * 1e6)
    figure("offset_mv", parameters.offset * 1e3)
    figure("gain_db", 20 * math.log10(parameters.gain))
    figure("comparator_offset_uv", parameters.comparator_offset * 1e6)
    figure("loop_bandwidth_mhz", parameters.bandwidth / 1e6)
    figure("rc_fast_us", parameters.time_constant("fast") * 1e6)
    figure("rc_slow_ms", parameters.time_constant("slow") * 1e3)
    figure("swing_low_v", parameters.swing[0])
    figure("swing_high_v", parameters.swing[1])
    leakage = parameters.ranges["slow"].leakage_curve
    figure("leakage_fa", 1e15 * float(np.mean(leakage(leakage.x))))
    figure("leakage_span_fa", 1e15 * float(np.ptp(leakage(leakage.x))))
    figure("slope_error", converter.calibration.slope_error)
    figure("lag", converter.calibration.lag)


def model_bench():
    results = blocks.run_all()
    parameters = from_blocks(results)
    converter = calibrated_converter(parameters)
    print_parameters(parameters, converter, results)

    calibrations = sweeps.noisy_calibrations(parameters, CALIBRATION_SEEDS)
    figure("noisy_slope_error_low", min(calibration.slope_error for calibration in calibrations))
    figure("noisy_slope_error_high", max(calibration.slope_error for calibration in calibrations))
    figure("noisy_lag_low", min(calibration.lag for calibration in calibrations))
    figure("noisy_lag_high", max(calibration.lag for calibration in calibrations))

    fast = sweeps.linearity(converter, "fast", FAST_POINTS, calibrations)
    count_fast = sweeps.COUNT_V["fast"]
    figure("inl_fast_lsb", fast.endpoints.value / count_fast)
    figure("inl_fast_best_fit_lsb", fast.best_fit.value / count_fast)

    slow = sweeps.linearity(converter, "slow", SLOW_POINTS, calibrations)
    figure("inl_slow_uv", slow.endpoints.value * 1e6)
    figure("inl_slow_best_fit_uv", slow.best_fit.value * 1e6)
    figure("inl_slow_worst_slope_error", slow.calibration.slope_error)
    figure("inl_slow_noiseless_uv", sweeps.linearity(converter, "slow", SLOW_POINTS).endpoints.value * 1e6)

    frequencies = np.linspace(*NMRR_BAND, NMRR_FREQUENCIES)
    figure("nmrr_db", sweeps.rejection(converter, frequencies).value)
    figure("full_scale_overs", sweeps.full_scale_overs(converter))
    for range_ in ("fast", "slow"):
        figure(f"swing_{range_}_mv", sweeps.full_scale_swing(converter, range_) * 1e3)

    # comparator noise alone, over seeded 20 ms records of a zero input
    noisy = Converter(parameters, noise_seed=NOISE_SEED, calibration=converter.calibration)
    codes = [noisy.result("slow", sweeps.constant(VCM))[0] for _ in range(NOISE_RECORDS)]
    figure("comparator_noise_uv_rms", float(np.std(codes)) / sweeps.SIXTEENTHS * sweeps.COUNT_V["slow"] * 1e6)


def agreement_bench():
    parameters = from_blocks(blocks.run_all())
    converter = Converter(parameters)
    model_counts = agreement.model_counts(converter)
    transistor_counts = agreement.transistor_counts()
    figure("model_code_counts", model_counts)
    figure("transistor_code_counts", transistor_counts)
    figure("difference_counts", model_counts - transistor_counts)


def by_hand(arguments):
    results = json.loads(Path(arguments.blocks).read_text())
    parameters = from_blocks(results)
    converter = calibrated_converter(parameters)
    print_parameters(parameters, converter, results)
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    from model import plots as plotting

    if arguments.inl:
        points = FAST_POINTS if arguments.range == "fast" else SLOW_POINTS
        calibrations = sweeps.noisy_calibrations(parameters, CALIBRATION_SEEDS)
        result = sweeps.linearity(converter, arguments.range, points, calibrations)
        scale = 1 / sweeps.COUNT_V["fast"] if arguments.range == "fast" else 1e6
        unit = "lsb" if arguments.range == "fast" else "uv"
        figure(f"inl_{arguments.range}_{unit}", result.endpoints.value * scale)
        figure(f"inl_{arguments.range}_best_fit_{unit}", result.best_fit.value * scale)
        figure("worst_slope_error", result.calibration.slope_error)
        path = plotting.inl(result.inputs, result.outputs, arguments.range, parameters.corner, plots)
        print(f"plot: {path}")

    if arguments.nmrr:
        low, high = arguments.f
        frequencies = np.linspace(low, high, max(2, int(round((high - low) / 0.05)) + 1)) if high > low else [low]
        worst = [sweeps.rejection(converter, [frequency]).value for frequency in frequencies]
        figure("nmrr_db", min(worst))
        path = plotting.nmrr(frequencies, worst, parameters.corner, plots)
        print(f"plot: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--bench", choices=["model", "agreement"],
                        help="run as signoff's command bench: block runs at this corner, then the figures")
    parser.add_argument("--blocks", help="blocks.json of an earlier model bench run")
    parser.add_argument("--range", choices=["fast", "slow"], default="slow")
    parser.add_argument("--inl", action="store_true")
    parser.add_argument("--nmrr", action="store_true")
    parser.add_argument("--f", type=band, default=NMRR_BAND, help="interferer band LOW:HIGH in Hz")
    parser.add_argument("--plots", default="build/model/plots")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "model":
            model_bench()
        elif arguments.bench == "agreement":
            agreement_bench()
        elif arguments.blocks:
            by_hand(arguments)
        else:
            parser.error("give --bench, or --blocks with --inl or --nmrr")
    except (blocks.BlockRunError, agreement.AgreementError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
