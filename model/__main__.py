import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import agreement, blocks, sweeps
from model.converter import Converter
from model.parameters import VCM, from_blocks

NMRR_BAND = (49.75, 50.25)
NMRR_FREQUENCIES = 5
NMRR_PHASES = 8
NOISE_SEED = 1
NOISE_RECORDS = 16
FAST_POINTS = 33
SLOW_POINTS = 41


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


def print_parameters(parameters, converter):
    figure("offset_mv", parameters.offset * 1e3)
    figure("gain_db", 20 * math.log10(parameters.gain))
    figure("comparator_offset_uv", parameters.comparator_offset * 1e6)
    figure("loop_bandwidth_mhz", parameters.bandwidth / 1e6)
    figure("rc_fast_us", parameters.time_constant("fast") * 1e6)
    figure("rc_slow_ms", parameters.time_constant("slow") * 1e3)
    figure("swing_low_v", parameters.swing[0])
    figure("swing_high_v", parameters.swing[1])
    leakage = parameters.ranges["slow"].leakage_curve
    figure("leakage_span_fa", 1e15 * float(np.ptp(leakage(leakage.x))))
    figure("slope_error", converter.calibration.slope_error)
    figure("lag", converter.calibration.lag)


def model_bench():
    parameters = from_blocks(blocks.run_all())
    converter = calibrated_converter(parameters)
    print_parameters(parameters, converter)

    fast_endpoints, fast_best, _ = sweeps.linearity(converter, "fast", FAST_POINTS)
    count_fast = sweeps.COUNT_V["fast"]
    figure("inl_fast_lsb", fast_endpoints.value / count_fast)
    figure("inl_fast_best_fit_lsb", fast_best.value / count_fast)

    slow_endpoints, slow_best, _ = sweeps.linearity(converter, "slow", SLOW_POINTS)
    figure("inl_slow_uv", slow_endpoints.value * 1e6)
    figure("inl_slow_best_fit_uv", slow_best.value * 1e6)

    frequencies = np.linspace(*NMRR_BAND, NMRR_FREQUENCIES)
    phases = np.arange(NMRR_PHASES) * 2 * math.pi / NMRR_PHASES
    figure("nmrr_db", sweeps.rejection(converter, frequencies, phases).value)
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
    parameters = from_blocks(json.loads(Path(arguments.blocks).read_text()))
    converter = calibrated_converter(parameters)
    print_parameters(parameters, converter)
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    from model import plots as plotting

    if arguments.inl:
        points = FAST_POINTS if arguments.range == "fast" else SLOW_POINTS
        endpoints, best, (inputs, outputs) = sweeps.linearity(converter, arguments.range, points)
        scale = 1 / sweeps.COUNT_V["fast"] if arguments.range == "fast" else 1e6
        unit = "lsb" if arguments.range == "fast" else "uv"
        figure(f"inl_{arguments.range}_{unit}", endpoints.value * scale)
        figure(f"inl_{arguments.range}_best_fit_{unit}", best.value * scale)
        path = plotting.inl(inputs, outputs, arguments.range, parameters.corner, plots)
        print(f"plot: {path}")

    if arguments.nmrr:
        low, high = arguments.f
        frequencies = np.linspace(low, high, max(2, int(round((high - low) / 0.05)) + 1)) if high > low else [low]
        phases = np.arange(NMRR_PHASES) * 2 * math.pi / NMRR_PHASES
        worst = []
        for frequency in frequencies:
            worst.append(sweeps.rejection(converter, [frequency], phases).value)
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
    except (blocks.BlockRunError, agreement.AgreementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
