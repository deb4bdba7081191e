import math
from collections import namedtuple
from numbers import Real

import numpy as np

LINES = ("endpoints", "best_fit")

Worst = namedtuple("Worst", ["value", "at"])


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _sequence(name, values, minimum):
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of numbers, got the text {values!r}")
    try:
        array = np.asarray(values)
    except ValueError:
        raise ValueError(f"{name} must be a flat sequence of numbers") from None

    # strings such as "1.5" would convert under dtype=float, so the kind is checked instead
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must hold only numbers")
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat sequence, got {array.ndim} dimensions")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _labels(labels, count):
    if labels is None:
        return list(range(count))
    if isinstance(labels, (str, bytes)):
        raise ValueError("labels must be a sequence, not text")
    try:
        labels = list(labels)
    except TypeError:
        raise ValueError("labels must be a sequence") from None
    if len(labels) != count:
        raise ValueError(f"{len(labels)} labels given for {count} values")
    return labels


def worst(values, labels=None):
    """Largest absolute value and the label (or index) where it occurs."""
    values = _sequence("values", values, 1)
    labels = _labels(labels, values.size)
    index = int(np.argmax(np.abs(values)))
    return Worst(float(abs(values[index])), labels[index])


def inl(inputs, outputs, line="endpoints"):
    """Largest absolute deviation of outputs from a straight line, and the input where it occurs."""
    if line not in LINES:
        raise ValueError(f"line must be one of {', '.join(LINES)}, got {line!r}")
    inputs = _sequence("inputs", inputs, 3)
    outputs = _sequence("outputs", outputs, 3)
    if inputs.size != outputs.size:
        raise ValueError(f"{inputs.size} inputs given for {outputs.size} outputs")

    # sort by input
    order = np.argsort(inputs, kind="stable")
    inputs = inputs[order]
    outputs = outputs[order]

    # repeated inputs leave the end points ambiguous, so averaging is left to the caller
    if np.any(np.diff(inputs) == 0):
        raise ValueError("inputs must be distinct, average repeated conversions first")

    if line == "endpoints":
        slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
        fitted = outputs[0] + slope * (inputs - inputs[0])
    else:
        centred = inputs - inputs.mean()
        slope = np.dot(centred, outputs - outputs.mean()) / np.dot(centred, centred)
        fitted = outputs.mean() + slope * centred

    deviation = outputs - fitted
    largest, at = worst(deviation, inputs)
    return Worst(largest, float(at))


def nmrr_db(amplitude, errors, labels=None):
    """Rejection 20*log10(amplitude / max |error|) over every error, and the label of the worst."""
    amplitude = _number("amplitude", amplitude)
    if amplitude <= 0:
        raise ValueError(f"amplitude must be positive, got {amplitude}")
    largest, at = worst(errors, labels)

    # no error at all would read as unbounded rejection, which no real integrator reaches
    if largest == 0:
        raise ValueError("every error is zero, so the rejection cannot be measured")
    return Worst(20 * math.log10(amplitude / largest), at)


def worst_phase(in_phase, quadrature):
    """Peak over every phase of an error that is a sine of the interferer's phase, e0 cos(p) + e90 sin(p).

    The errors at phase 0 and at a quarter period give its amplitude and the phase in [0, 2 pi)
    at which the error peaks.
    """
    in_phase = _number("in_phase", in_phase)
    quadrature = _number("quadrature", quadrature)
    return Worst(math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase) % (2 * math.pi))


def sinc_rejection_db(frequency_hz, integration_s):
    """Rejection of an ideal integrator over integration_s at frequency_hz, in dB."""
    frequency_hz = _number("frequency_hz", frequency_hz)
    integration_s = _number("integration_s", integration_s)
    if frequency_hz < 0:
        raise ValueError(f"frequency_hz must not be negative, got {frequency_hz}")
    if integration_s <= 0:
        raise ValueError(f"integration_s must be positive, got {integration_s}")
    return 20 * math.log10(1 / abs(float(np.sinc(frequency_hz * integration_s))))
