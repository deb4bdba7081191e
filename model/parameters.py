import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.blocks import OFFSETS

CLOCK_HZ = 3.2768e6
CLOCK_S = 1 / CLOCK_HZ
VCM = 0.9
VREF = 0.4

# level of SUM to which every path current is referred
HELD = 0.9

# res_xhigh_po temperature coefficients from the kit's model card, which ngspice drops
RESISTOR_TNOM = 25.0
RESISTOR_TC2 = 2.7e-6

RANGES = ("fast", "slow")

# the block runs' readings of the op-amp offset must agree to this, or they simulate different chips
OFFSET_AGREEMENT_V = 50e-6

# plausible block figures: R_SLOW is 16 units of R_FAST, C_INT 100 pF, each unit 1 MOhm
RATIO = (15.5, 16.5)
CAPACITANCE_F = (80e-12, 120e-12)
R_FAST_OHM = (0.7e6, 1.4e6)
CAPACITANCE_SPREAD = 2e-3
OPAMP_OFFSET_V = 20e-3
GAIN_DB = (60.0, 120.0)
BANDWIDTH_HZ = (0.5e6, 20e6)
SWING_V = 0.3
VCM_SHIFT_V = 1e-3
SUM_MOVE_V = 1e-3
LEAKAGE_A = 10e-12
COMPARATOR_OFFSET_V = 10e-3
PREAMP_GAIN = (5.0, 100.0)
PREAMP_BANDWIDTH_HZ = (0.1e6, 20e6)
COMPARATOR_NOISE_V = (1e-6, 200e-6)
LAG_CLOCKS = 5.0
RELEASE_COUNTS = 1.0


class ParameterError(ValueError):
    pass


def resistor_tc1(sheet_resistance):
    return -1.47e-3 - 5e-7 * sheet_resistance


def resistor_factor(sheet_resistance, temp):
    """R(temp) over R as ngspice simulates it."""
    delta = temp - RESISTOR_TNOM
    return 1 + resistor_tc1(sheet_resistance) * delta + RESISTOR_TC2 * delta ** 2


@dataclass
class Edge:
    """Charge on C_INT (as volts across it) that an edge adds beyond the ideal ramp.

    It is fitted to the REFP and REFN pulses as a part in proportion to the drive step and a fixed
    part, because a linear feedthrough or ladder delay follows the drive and switch injection does not.
    A ladder's delivered-charge deficit is C_ladder * V / 6, so neither part depends on R.
    """

    proportional: float        # per volt of DRIVE - VCM
    fixed: float

    def charge(self, drive):
        return self.proportional * (drive - VCM) + self.fixed


@dataclass
class Range:
    path_current: dict         # A into SUM at each path's drive with SUM at HELD, without leakage
    vin_current: CubicSpline   # the same for VIN, against its voltage
    conductance: float         # S, seen by a move of SUM away from HELD
    leakage_curve: CubicSpline  # A into SUM against V(INT), between the two rails at which it was read
    closing: Edge
    opening: Edge

    def leakage(self, vint):
        # held at the ends of the measured levels, because a spline's extrapolation has no meaning
        ends = self.leakage_curve.x[[0, -1]]
        return self.leakage_curve(np.clip(vint, *ends))

    def current(self, path, drive):
        if path == "vin":
            return self.vin_current(drive)
        return np.full_like(np.asarray(drive, dtype=float), self.path_current[path])


@dataclass
class Parameters:
    corner: str
    temp: float
    sheet_resistance: float
    resistor_factor: float
    offset: float              # op-amp input offset, V(SUM) - VCM
    gain: float                # incremental open-loop gain about the middle of the swing, integrator load
    bandwidth: float           # loop unity-gain frequency from the ramps' error, Hz
    swing: tuple               # INT where the op-amp's gain has fallen 20 dB, low and high
    capacitance: float         # C_INT, F
    comparator_offset: float   # threshold of INT against VCM, V
    comparator_delay: float    # latch decision after the rising edge, s
    comparator_lag: float      # preamp time constant, s
    comparator_noise: float    # input-referred rms, V
    ranges: dict

    def time_constant(self, range_):
        return self.capacitance / self.ranges[range_].conductance


def spline(x, y):
    order = np.argsort(x)
    return CubicSpline(np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order])


def edge(refp_charge, refn_charge):
    proportional = (refp_charge - refn_charge) / (2 * VREF)
    return Edge(proportional=proportional, fixed=(refp_charge + refn_charge) / 2)


def figure(blocks, run, name):
    """A block figure, which must be there and be a finite number."""
    if run not in blocks or not isinstance(blocks[run], dict):
        raise ParameterError(f"no results of the block run {run}")
    if name not in blocks[run]:
        raise ParameterError(f"block run {run} gave no {name}")
    value = blocks[run][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"block run {run} gave {name} = {value!r}, not a finite number")
    return float(value)


def columns(blocks, run, name, count):
    value = blocks.get(run, {}).get(name)
    if value is None:
        raise ParameterError(f"block run {run} gave no {name}")
    try:
        data = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"block run {run} gave {name} that is not numbers") from None
    if data.ndim != 2 or data.shape[0] != count or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise ParameterError(f"block run {run} gave {name} without {count} finite columns of two points or more")
    return data


def within(name, value, bounds, unit, scale=1.0):
    low, high = bounds
    if not low <= value <= high:
        raise ParameterError(f"{name} of {value * scale:.6g} {unit} lies outside the plausible "
                             f"{low * scale:.6g} to {high * scale:.6g} {unit}")


def check_offsets(blocks):
    """Every block run's reading of the op-amp offset, which must agree within OFFSET_AGREEMENT_V."""
    readings = {f"{run}.{name}": figure(blocks, run, name) for run, names in OFFSETS.items() for name in names}
    spread = max(readings.values()) - min(readings.values())
    if spread > OFFSET_AGREEMENT_V:
        listed = ", ".join(f"{label} {value * 1e3:+.4f} mV" for label, value in readings.items())
        raise ParameterError(f"block runs disagree on the op-amp offset by {spread * 1e6:.1f} uV, more than "
                             f"{OFFSET_AGREEMENT_V * 1e6:.0f} uV, so they do not simulate one chip: {listed}")
    return readings


def range_currents(blocks, range_):
    """Currents of the three paths and of VIN, referred to SUM at HELD, and the conductance into SUM.

    Each pin current was read with SUM where the op-amp held it, so the current that the same path
    would carry with SUM at HELD is found through the conductance that REFP and REFN give together.
    """
    shift = figure(blocks, "core_dc", f"vcm_shift_{range_}_v")
    if abs(shift) > VCM_SHIFT_V:
        raise ParameterError(f"{range_} range: VCM lies {shift * 1e3:.3g} mV from its pad, more than the plausible "
                             f"{VCM_SHIFT_V * 1e3:.0f} mV")
    vcm = VCM + shift
    refp = figure(blocks, "core_dc", f"current_refp_{range_}")
    refn = figure(blocks, "core_dc", f"current_refn_{range_}")
    sum_refp = vcm + figure(blocks, "core_dc", f"sum_refp_{range_}_v")
    sum_refn = vcm + figure(blocks, "core_dc", f"sum_refn_{range_}_v")

    # the op-amp holds SUM at its offset whichever path draws current
    offset = figure(blocks, "core_dc", f"offset_{range_}_v")
    for path, level in (("REFP", sum_refp), ("REFN", sum_refn)):
        if abs(level - vcm - offset) > SUM_MOVE_V:
            raise ParameterError(f"{range_} range: SUM moved {(level - vcm - offset) * 1e3:.3g} mV from the op-amp's "
                                 f"offset with the {path} path closed, more than the plausible "
                                 f"{SUM_MOVE_V * 1e3:.0f} mV")
    if not refp > 0 > refn:
        raise ParameterError(f"{range_} range: REFP must drive current into SUM and REFN out of it, "
                             f"read {refp:.4g} A and {refn:.4g} A")
    conductance = (refp - refn) / (2 * VREF - (sum_refp - sum_refn))

    vin, current, level = columns(blocks, "core_dc", f"current_vin_{range_}", 3)
    vin_held = current + conductance * (level - HELD)
    if np.any(np.diff(vin_held[np.argsort(vin)]) <= 0):
        raise ParameterError(f"{range_} range: the VIN path's current does not rise with VIN")
    return {"refp": refp + conductance * (sum_refp - HELD), "refn": refn + conductance * (sum_refn - HELD),
            "vcm": conductance * (vcm - HELD)}, (vin, vin_held), conductance, (refp, refn)


def leakage_points(blocks, conductance_slow):
    """Leakage into SUM against INT, from the drop that it leaves across R_SLOW with INT at each rail."""
    vint = np.array([figure(blocks, "core_leakage", f"leakage_{side}_level_int_v") for side in ("high", "low")])
    drop = np.array([figure(blocks, "core_leakage", f"leakage_{side}_level_drop_v") for side in ("high", "low")])
    current = drop * conductance_slow
    if np.any(np.abs(current) > LEAKAGE_A):
        raise ParameterError(f"leakage into SUM of {np.max(np.abs(current)) * 1e12:.3g} pA exceeds the plausible "
                             f"{LEAKAGE_A * 1e12:.0f} pA")
    if np.unique(vint).size != vint.size:
        raise ParameterError("leakage was read twice at one level of INT")
    return vint, current


def from_blocks(blocks):
    for key in ("corner", "temp", "sheet_resistance"):
        if key not in blocks:
            raise ParameterError(f"block results hold no {key}")
    temp = float(blocks["temp"])
    sheet = float(blocks["sheet_resistance"])
    factor = resistor_factor(sheet, temp)
    check_offsets(blocks)

    offset = figure(blocks, "core_dc", "offset_fast_v")
    if abs(offset) > OPAMP_OFFSET_V:
        raise ParameterError(f"op-amp offset of {offset * 1e3:.3g} mV exceeds the plausible {OPAMP_OFFSET_V * 1e3:.0f} mV")
    mid_gain = figure(blocks, "core_swing", "mid_gain")
    if mid_gain <= 0:
        raise ParameterError(f"op-amp gain of {mid_gain:.4g} is not positive")
    gain_db = 20 * math.log10(mid_gain)
    within("op-amp gain", gain_db, GAIN_DB, "dB")
    bandwidth = figure(blocks, "core_swing", "loop_bandwidth_hz")
    within("loop unity-gain frequency", bandwidth, BANDWIDTH_HZ, "MHz", 1e-6)
    swing = (figure(blocks, "core_swing", "swing_low_v"), figure(blocks, "core_swing", "swing_high_v"))
    if not 0 <= swing[0] < VCM - SWING_V or not VCM + SWING_V < swing[1] <= 2 * VCM:
        raise ParameterError(f"op-amp swing of {swing[0]:.3f} to {swing[1]:.3f} V does not reach {SWING_V} V "
                             f"either side of VCM inside the supply")

    ranges = {}
    capacitance = []
    conductances = {}
    for range_ in RANGES:
        paths, (vin, vin_held), conductance, (refp, refn) = range_currents(blocks, range_)
        conductances[range_] = conductance

        # C_INT from each reference ramp, whose current was read at the ramp's own level of SUM
        step_refp = figure(blocks, "drive_step", f"step_{range_}_refp_v")
        step_refn = figure(blocks, "drive_step", f"step_{range_}_refn_v")
        if not step_refp < 0 < step_refn:
            raise ParameterError(f"{range_} range: a REFP pulse must ramp INT down and a REFN pulse up, "
                                 f"read {step_refp:.4g} V and {step_refn:.4g} V a clock")
        capacitance.append(refp * CLOCK_S / -step_refp)
        capacitance.append(-refn * CLOCK_S / step_refn)

        for kind, limit in (("lag", LAG_CLOCKS), ("release", RELEASE_COUNTS)):
            for path in ("refp", "refn"):
                unit = "clocks" if kind == "lag" else "counts"
                value = figure(blocks, "drive_step", f"{kind}_{range_}_{path}_{unit}")
                if abs(value) > limit:
                    raise ParameterError(f"{range_} range {path} {kind} of {value:.3g} {unit} exceeds the "
                                         f"plausible {limit:g}")
        closing = edge(-figure(blocks, "drive_step", f"lag_{range_}_refp_clocks") * step_refp,
                       -figure(blocks, "drive_step", f"lag_{range_}_refn_clocks") * step_refn)
        opening = edge(figure(blocks, "drive_step", f"release_{range_}_refp_counts") * step_refp,
                       figure(blocks, "drive_step", f"release_{range_}_refn_counts") * step_refn)

        ranges[range_] = Range(
            path_current={path: current / factor for path, current in paths.items()},
            vin_current=spline(vin, vin_held / factor),
            conductance=conductance / factor,
            leakage_curve=None,
            closing=closing,
            opening=opening,
        )

    within("R_FAST", 1 / conductances["fast"], R_FAST_OHM, "MOhm", 1e-6)
    within("ratio of R_SLOW to R_FAST", conductances["fast"] / conductances["slow"], RATIO, "")
    for path in ("refp", "refn"):
        currents = [ranges[range_].path_current[path] for range_ in RANGES]
        within(f"fast-to-slow ratio of the {path.upper()} current", currents[0] / currents[1], RATIO, "")
    if np.ptp(capacitance) > CAPACITANCE_SPREAD * np.mean(capacitance):
        raise ParameterError(f"C_INT read from the four reference ramps spreads over "
                             f"{np.ptp(capacitance) * 1e12:.3g} pF, more than {CAPACITANCE_SPREAD:.1%}")
    within("C_INT", float(np.mean(capacitance)), CAPACITANCE_F, "pF", 1e12)

    # leakage into SUM is read in the slow range and holds for both
    leakage_curve = spline(*leakage_points(blocks, conductances["slow"]))
    for range_ in RANGES:
        ranges[range_].leakage_curve = leakage_curve

    comparator_offset = figure(blocks, "comparator", "offset_v")
    if abs(comparator_offset) > COMPARATOR_OFFSET_V:
        raise ParameterError(f"comparator offset of {comparator_offset * 1e3:.3g} mV exceeds the plausible "
                             f"{COMPARATOR_OFFSET_V * 1e3:.0f} mV")
    delay = max(figure(blocks, "comparator", "delay_rise_s"), figure(blocks, "comparator", "delay_fall_s"))
    within("comparator decision delay", delay, (0.0, CLOCK_S / 2), "ns", 1e9)
    within("preamp gain", figure(blocks, "comparator_ac", "preamp_gain"), PREAMP_GAIN, "")
    preamp_bandwidth = figure(blocks, "comparator_ac", "bandwidth_hz")
    within("preamp bandwidth", preamp_bandwidth, PREAMP_BANDWIDTH_HZ, "MHz", 1e-6)
    noise = figure(blocks, "comparator_ac", "noise_rms_v")
    within("comparator noise", noise, COMPARATOR_NOISE_V, "uV rms", 1e6)

    return Parameters(
        corner=blocks["corner"], temp=temp, sheet_resistance=sheet, resistor_factor=factor,
        offset=offset, gain=10 ** (gain_db / 20), bandwidth=bandwidth, swing=swing,
        capacitance=float(np.mean(capacitance)),
        comparator_offset=comparator_offset,
        comparator_delay=delay,
        comparator_lag=1 / (2 * math.pi * preamp_bandwidth),
        comparator_noise=noise,
        ranges=ranges,
    )


def load(path):
    return from_blocks(json.loads(Path(path).read_text()))
