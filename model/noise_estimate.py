import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CONTROLLER = Path(__file__).resolve().parents[1] / "rtl" / "taper_slope_ctrl.sv"


def controller_parameter(name, source=CONTROLLER):
    """Integer localparam of the controller, so that its phase lengths live in one place."""
    text = Path(source).read_text()
    matches = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if len(matches) != 1:
        raise RuntimeError(f"{source}: expected one localparam {name}, found {len(matches)}")
    return int(matches[0])


CLOCK_HZ = 3.2768e6
RESET_CLOCKS = controller_parameter("RESET_CLOCKS")
T1_CLOCKS = controller_parameter("T1_SLOW_CLOCKS")
POLARITY_CLOCKS = 1
T2_SLOW_LIMIT = controller_parameter("T2_SLOW_LIMIT")

T1 = T1_CLOCKS / CLOCK_HZ
TC = (RESET_CLOCKS + T1_CLOCKS + POLARITY_CLOCKS + T2_SLOW_LIMIT) / CLOCK_HZ

# above this many sinc lobes the weight is replaced by its band average
EXACT_LOBES = 1000
POINTS_PER_RIPPLE = 64
POINTS_BELOW_FIRST = 257
POINTS_PER_DECADE = 200


class NoiseInputError(Exception):
    pass


def read_density(path):
    """Frequency and density columns of one .noise result file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{path}: file is missing")
    frequency = []
    density = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            f, d = float(fields[0]), float(fields[1])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: expected two numbers, got '{line.strip()}'") from None
        if not math.isfinite(f) or f <= 0:
            raise NoiseInputError(f"{path}:{number}: frequency {fields[0]} is not positive")
        if not math.isfinite(d) or d < 0:
            raise NoiseInputError(f"{path}:{number}: density {fields[1]} is negative or not a number")
        frequency.append(f)
        density.append(d)
    if len(frequency) < 2:
        raise NoiseInputError(f"{path}: fewer than two frequency points")
    frequency = np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise NoiseInputError(f"{path}: frequencies do not rise")
    return frequency, np.array(density)


def read_run_value(log_text, name, source):
    """Last 'name = value' line of the run log, which must be positive."""
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, flags=re.MULTILINE)
    if not matches:
        raise NoiseInputError(f"{source}: no '{name} = value' line")
    try:
        value = float(matches[-1])
    except ValueError:
        raise NoiseInputError(f"{source}: '{name} = {matches[-1]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseInputError(f"{source}: {name} = {matches[-1]} is not positive")
    return value


def weight(f, t1=T1, tc=TC):
    """|H(f)|^2 of a T1 average less an equal average tc earlier."""
    return np.sinc(f * t1) ** 2 * 4 * np.sin(np.pi * f * tc) ** 2


def power_at(f, frequency, power):
    """Power density at f > 0, linear in log f, extended as 1/f below the first point."""
    first = frequency[0]
    above = np.interp(np.log(np.maximum(f, first)), np.log(frequency), power)
    return np.where(f >= first, above, power[0] * first / f)


def log_points(start, stop):
    return max(2, int(math.ceil(math.log10(stop / start) * POINTS_PER_DECADE)) + 1)


def weighted_variance(frequency, power, t1=T1, tc=TC):
    """Integral of power * |H|^2 in V^2.

    Below the first point the density is extended as 1/f. From EXACT_LOBES / t1
    up to the last point the weight takes its band average 1 / (pi f t1)^2, and
    above the last point the density is held flat.
    """
    first = frequency[0]
    last = frequency[-1]
    split = min(last, EXACT_LOBES / t1)

    # the 1/f extension times a weight that rises as f^2 goes to zero at DC
    below = np.linspace(0.0, first, POINTS_BELOW_FIRST)[1:]
    below_integrand = power_at(below, frequency, power) * weight(below, t1, tc)
    variance = np.trapezoid(np.concatenate(([0.0], below_integrand)), np.concatenate(([0.0], below)))

    # linear steps follow the ripple of the weight, log steps the density
    step = 1.0 / (POINTS_PER_RIPPLE * max(t1, tc))
    ripple = np.linspace(first, split, max(2, int(math.ceil((split - first) / step)) + 1))
    logarithmic = np.geomspace(first, split, log_points(first, split))
    exact = np.union1d(ripple, logarithmic)
    variance += np.trapezoid(power_at(exact, frequency, power) * weight(exact, t1, tc), exact)

    if last > split:
        band = np.geomspace(split, last, log_points(split, last))
        variance += np.trapezoid(power_at(band, frequency, power) / (np.pi * band * t1) ** 2, band)

    variance += power[-1] / (np.pi**2 * t1**2 * last)
    return variance


def band_variance(frequency, power):
    """Integral of power over the simulated band in V^2."""
    return np.trapezoid(power, frequency)


def estimate(core, preamp, r_slow, rc_slow, temp_celsius):
    """Input-referred rms figures in volts."""
    core_frequency, core_density = core
    preamp_frequency, preamp_density = preamp
    kelvin = temp_celsius + ZERO_CELSIUS

    resistor_power = np.full_like(core_frequency, 4 * BOLTZMANN * kelvin * r_slow)
    core_variance = weighted_variance(core_frequency, core_density**2)
    resistor_variance = weighted_variance(core_frequency, resistor_power)

    # one slow count at INT is VREF * Tclk / RC against VREF / 65536 at the input
    preamp_rms = math.sqrt(band_variance(preamp_frequency, preamp_density**2))
    preamp_input = preamp_rms * rc_slow / T1 * math.sqrt(2)

    return {
        "core": math.sqrt(core_variance),
        "resistor": math.sqrt(resistor_variance),
        "preamp": preamp_input,
        "input": math.sqrt(core_variance + resistor_variance + preamp_input**2),
        "kelvin": kelvin,
    }


def load(folder, temp_text):
    if temp_text is None or not temp_text.strip():
        raise NoiseInputError("SIGNOFF_TEMP is not set")
    try:
        temp_celsius = float(temp_text)
    except ValueError:
        raise NoiseInputError(f"SIGNOFF_TEMP = '{temp_text}' is not a number") from None
    if not math.isfinite(temp_celsius) or temp_celsius <= -ZERO_CELSIUS:
        raise NoiseInputError(f"SIGNOFF_TEMP = '{temp_text}' is not a temperature")

    folder = Path(folder)
    core = read_density(folder / "noise_core.dat")
    preamp = read_density(folder / "noise_preamp.dat")
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise NoiseInputError(f"{log_path}: file is missing")
    log_text = log_path.read_text(errors="replace")
    r_slow = read_run_value(log_text, "r_slow_ohm", log_path)
    rc_slow = read_run_value(log_text, "rc_slow_s", log_path)
    return core, preamp, r_slow, rc_slow, temp_celsius


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseInputError("SIGNOFF_DIR is not set")
        core, preamp, r_slow, rc_slow, temp_celsius = load(folder, os.environ.get("SIGNOFF_TEMP"))
        figures = estimate(core, preamp, r_slow, rc_slow, temp_celsius)
    except NoiseInputError as error:
        print(f"noise_estimate: error: {error}", file=sys.stderr)
        return 1

    print(f"note: R_SLOW thermal noise 4kTR of {r_slow:.4g} ohm at {figures['kelvin']:.2f} K is added by hand, "
          "because the resistor body is silent in .noise")
    print("note: the core density is extended as 1/f below its first point and held flat above its last")
    print(f"core_uv_rms = {figures['core'] * 1e6:.4f}")
    print(f"resistor_uv_rms = {figures['resistor'] * 1e6:.4f}")
    print(f"preamp_uv_rms = {figures['preamp'] * 1e6:.4f}")
    print(f"input_uv_rms = {figures['input'] * 1e6:.4f}")
    print("note: input_uv_rms is an estimate from .noise, weighted by the sinc of T1 and the zero conversion")
    return 0


if __name__ == "__main__":
    sys.exit(main())
