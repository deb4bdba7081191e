import math
from collections import namedtuple

import numpy as np

from model.controller import T1_SLOW_CLOCKS, T1_FAST_CLOCKS
from model.converter import Converter
from model.measure import inl, nmrr_db, worst_phase
from model.parameters import CLOCK_HZ, VCM, VREF

FULL_SCALE = {"fast": 0.4, "slow": 0.025}
COUNT_V = {"fast": VREF / T1_FAST_CLOCKS, "slow": VREF / T1_SLOW_CLOCKS}
SIXTEENTHS = 16
INTERFERER_V = 0.01

Linearity = namedtuple("Linearity", ["endpoints", "best_fit", "inputs", "outputs", "calibration"])


def constant(level):
    return lambda seconds: np.full_like(np.asarray(seconds, dtype=float), level)


def t1_clocks(range_):
    return T1_SLOW_CLOCKS if range_ == "slow" else T1_FAST_CLOCKS


def zero_conversion(converter, range_):
    return converter.conversion(range_, "vcm", t1_clocks(range_))


def exact_code(converter, range_, zero, vin, calibration=None):
    """Result in sixteenths between code transitions, against a zero conversion already made."""
    signal = converter.conversion(range_, "vin", t1_clocks(range_), vin=vin)
    return code_of(converter, range_, zero, signal, calibration)


def code_of(converter, range_, zero, signal, calibration=None):
    code, limit_hit = converter.code(range_, zero, signal, exact=True, calibration=calibration)
    if limit_hit:
        raise ValueError(f"{range_} range: an input inside full scale reached a phase limit")
    return code


def noisy_calibrations(parameters, seeds):
    """Calibrations run with the comparator's noise, one for each seed."""
    return [Converter(parameters, noise_seed=seed).calibrate() for seed in seeds]


def linearity(converter, range_, points, calibrations=None):
    """INL against the end points and the best-fit line, in volts, the worst over the calibrations.

    The analog conversions do not depend on the calibration, which only corrects their counts,
    so each input is converted once and every calibration is applied to the same conversions.
    """
    calibrations = calibrations or [converter.calibration]
    inputs = np.linspace(-FULL_SCALE[range_], FULL_SCALE[range_], points)
    zero = zero_conversion(converter, range_)
    signals = [converter.conversion(range_, "vin", t1_clocks(range_), vin=constant(VCM + delta)) for delta in inputs]
    results = []
    for calibration in calibrations:
        codes = np.array([code_of(converter, range_, zero, signal, calibration) for signal in signals])
        outputs = codes / SIXTEENTHS * COUNT_V[range_]
        results.append(Linearity(inl(inputs, outputs, "endpoints"), inl(inputs, outputs, "best_fit"), inputs,
                                 outputs, calibration))
    worst = max(results, key=lambda result: result.endpoints.value)
    return worst._replace(best_fit=max((result.best_fit for result in results), key=lambda line: line.value))


def interferer_error(converter, zero, clean, level, frequency, phase):
    """Slow-range result error, in volts at the input, for a 10 mV sine of a given phase at the start of T1."""
    t1_start = 0.5 / CLOCK_HZ

    def vin(seconds):
        angle = 2 * math.pi * frequency * (np.asarray(seconds) - t1_start) + phase
        return VCM + level + INTERFERER_V * np.sin(angle)

    return (exact_code(converter, "slow", zero, vin) - clean) / SIXTEENTHS * COUNT_V["slow"]


def worst_interferer(converter, frequencies, level):
    """Error at the worst phase for each frequency, on one DC input.

    The error is linear in the interferer, so it is a sine of the phase, and the responses at two
    phases a quarter period apart give its amplitude and the phase where it peaks.
    """
    zero = zero_conversion(converter, "slow")
    clean = exact_code(converter, "slow", zero, constant(VCM + level))
    return [worst_phase(interferer_error(converter, zero, clean, level, frequency, 0.0),
                        interferer_error(converter, zero, clean, level, frequency, math.pi / 2))
            for frequency in frequencies]


def rejection(converter, frequencies):
    """NMRR, the worst over frequency and both full-scale inputs, each at its worst phase."""
    errors = []
    labels = []
    for level in (FULL_SCALE["slow"], -FULL_SCALE["slow"]):
        for frequency, peak in zip(frequencies, worst_interferer(converter, frequencies, level)):
            errors.append(peak.value)
            labels.append((level, frequency, peak.at))
    return nmrr_db(INTERFERER_V, errors, labels)


def full_scale_overs(converter):
    """Number of the two slow full-scale inputs that read OVER."""
    overs = 0
    for level in (FULL_SCALE["slow"], -FULL_SCALE["slow"]):
        _, over = converter.result("slow", constant(VCM + level))
        overs += int(over)
    return overs


def full_scale_swing(converter, range_):
    """Largest INT excursion from VCM at the end of T1, over both full-scale inputs."""
    return max(abs(converter.conversion(range_, "vin", t1_clocks(range_), vin=constant(VCM + level)).vint_t1)
               for level in (FULL_SCALE[range_], -FULL_SCALE[range_]))

