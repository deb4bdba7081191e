import math

import numpy as np

from model.controller import T1_SLOW_CLOCKS, T1_FAST_CLOCKS
from model.measure import inl, nmrr_db
from model.parameters import CLOCK_HZ, VCM, VREF

FULL_SCALE = {"fast": 0.4, "slow": 0.025}
COUNT_V = {"fast": VREF / T1_FAST_CLOCKS, "slow": VREF / T1_SLOW_CLOCKS}
SIXTEENTHS = 16
INTERFERER_V = 0.01


def constant(level):
    return lambda seconds: np.full_like(np.asarray(seconds, dtype=float), level)


def exact_code(converter, range_, zero, vin):
    """Result in sixteenths between code transitions, against a zero conversion already made."""
    t1_clocks = T1_SLOW_CLOCKS if range_ == "slow" else T1_FAST_CLOCKS
    signal = converter.conversion(range_, "vin", t1_clocks, vin=vin)
    code, limit_hit = converter.code(range_, zero, signal, exact=True)
    if limit_hit:
        raise ValueError(f"{range_} range: an input inside full scale reached a phase limit")
    return code


def zero_conversion(converter, range_):
    t1_clocks = T1_SLOW_CLOCKS if range_ == "slow" else T1_FAST_CLOCKS
    return converter.conversion(range_, "vcm", t1_clocks)


def transfer(converter, range_, points):
    """Input-referred result in volts against input, over the range's full scale."""
    inputs = np.linspace(-FULL_SCALE[range_], FULL_SCALE[range_], points)
    zero = zero_conversion(converter, range_)
    codes = np.array([exact_code(converter, range_, zero, constant(VCM + delta)) for delta in inputs])
    return inputs, codes / SIXTEENTHS * COUNT_V[range_]


def linearity(converter, range_, points):
    """INL against the end points and against the best-fit line, in volts."""
    inputs, outputs = transfer(converter, range_, points)
    return inl(inputs, outputs, "endpoints"), inl(inputs, outputs, "best_fit"), (inputs, outputs)


def interferer_errors(converter, frequencies, phases, level):
    """Slow-range result error, in volts at the input, for a 10 mV sine on a DC input."""
    zero = zero_conversion(converter, "slow")
    clean = exact_code(converter, "slow", zero, constant(VCM + level))
    errors = []
    labels = []
    t1_start = 0.5 / CLOCK_HZ
    for frequency in frequencies:
        for phase in phases:
            def vin(seconds, frequency=frequency, phase=phase):
                angle = 2 * math.pi * frequency * (np.asarray(seconds) - t1_start) + phase
                return VCM + level + INTERFERER_V * np.sin(angle)
            code = exact_code(converter, "slow", zero, vin)
            errors.append((code - clean) / SIXTEENTHS * COUNT_V["slow"])
            labels.append((frequency, phase))
    return np.array(errors), labels


def rejection(converter, frequencies, phases):
    """NMRR, the worst over frequency, phase and both full-scale inputs."""
    errors = []
    labels = []
    for level in (FULL_SCALE["slow"], -FULL_SCALE["slow"]):
        level_errors, level_labels = interferer_errors(converter, frequencies, phases, level)
        errors.extend(level_errors)
        labels.extend((level, *label) for label in level_labels)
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
    t1_clocks = T1_SLOW_CLOCKS if range_ == "slow" else T1_FAST_CLOCKS
    return max(abs(converter.conversion(range_, "vin", t1_clocks, vin=constant(VCM + level)).vint_t1)
               for level in (FULL_SCALE[range_], -FULL_SCALE[range_]))
