import math
import re
from dataclasses import dataclass
from pathlib import Path

from model.noise_estimate import CONTROLLER, controller_parameter

RESET_CLOCKS = controller_parameter("RESET_CLOCKS")
T1_FAST_CLOCKS = controller_parameter("T1_FAST_CLOCKS")
T1_HALF_CLOCKS = controller_parameter("T1_HALF_CLOCKS")
T1_SLOW_CLOCKS = controller_parameter("T1_SLOW_CLOCKS")
T1_FORCED_CLOCKS = controller_parameter("T1_FORCED_CLOCKS")
T2_FAST_LIMIT = controller_parameter("T2_FAST_LIMIT")
T2_SLOW_LIMIT = controller_parameter("T2_SLOW_LIMIT")
SETTLE_CLOCKS = controller_parameter("SETTLE_CLOCKS")
T3_LIMIT = controller_parameter("T3_LIMIT")
T3_FORCED_LIMIT = controller_parameter("T3_FORCED_LIMIT")

CODE_MAX = 2 ** 19 - 1
CODE_MIN = -2 ** 19
SLOPE_NOMINAL = 16 * (T1_FAST_CLOCKS - T1_HALF_CLOCKS)
SLOPE_LIMIT = 2047
LAG_LIMIT = 511


def signed_parameter(name, source=CONTROLLER):
    """Sized signed localparam of the controller, such as -10'sd2."""
    text = Path(source).read_text()
    matches = re.findall(rf"localparam\s+logic\s+signed\s+\[\d+:0\]\s+{name}\s*=\s*(-?)\d+'sd(\d+)\s*;", text)
    if len(matches) != 1:
        raise RuntimeError(f"{source}: expected one localparam {name}, found {len(matches)}")
    sign, value = matches[0]
    return -int(value) if sign else int(value)


SLOPE_ERROR_DEFAULT = signed_parameter("SLOPE_ERROR_DEFAULT")
LAG_DEFAULT = signed_parameter("LAG_DEFAULT")


@dataclass
class Calibration:
    slope_error: int = SLOPE_ERROR_DEFAULT   # sixteenths over the nominal REFN-against-REFP difference
    lag: int = LAG_DEFAULT                   # twice the fast constant, in sixteenths


def magnitude(range_, t2, t3):
    """32nds of a count, with the mean overshoot of the last quantiser added back.

    T3 is closed for half a clock less than its count, so a fast magnitude gets one and a half
    sixteenths back.
    """
    if range_ == "slow":
        return 32 * (t2 - 1)
    return 32 * t2 - 2 * t3 + 3


def corrected(magnitude_value, polarity, range_, calibration, exact=False):
    """Signed conversion result in sixteenths after the lag and slope corrections.

    The lag is taken out of the magnitude in 32nds, then REFP magnitudes shrink and REFN magnitudes
    grow by the measured slope error over 4096. With exact set, the final rounding is left out,
    which gives the transfer between code transitions.
    """
    if range_ == "slow":
        doubled = magnitude_value + 16 * calibration.lag
    else:
        doubled = magnitude_value - calibration.lag
    factor = 4096 - calibration.slope_error if polarity else 4096 + calibration.slope_error
    if exact:
        value = doubled * factor / 8192
    else:
        value = math.floor((doubled * factor + 4096) / 8192)
    return -value if polarity else value


def result(zero, signal, limit_hit, polarity):
    """CODE and OVER from the two conversion results, saturated as the controller does."""
    if limit_hit:
        return (CODE_MIN if polarity else CODE_MAX), True
    difference = signal - zero
    if difference > CODE_MAX:
        return CODE_MAX, True
    if difference < CODE_MIN:
        return CODE_MIN, True
    return difference, False


def calibrated(full, half, zero_refp, zero_refn, limit_hit, previous):
    """Values stored by a calibration, which keeps the previous ones after a limit or an out-of-range result."""
    slope = (full - half) // 2 - SLOPE_NOMINAL
    lag = (zero_refp + zero_refn) // 2
    if limit_hit or abs(slope) > SLOPE_LIMIT or abs(lag) > LAG_LIMIT:
        return previous
    return Calibration(slope_error=slope, lag=lag)
