import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

CLOCK_HZ = 3.2768e6
CLOCK_S = 1 / CLOCK_HZ
VCM = 0.9
VREF = 0.4

# SUM and INT in the core's forced-node run
HELD = 0.9

# res_xhigh_po temperature coefficients from the kit's model card, which ngspice drops
RESISTOR_TNOM = 25.0
RESISTOR_TC2 = 2.7e-6

RANGES = ("fast", "slow")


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
    path_current: dict         # A into SUM at each path's drive, SUM and INT held, without leakage
    vin_current: CubicSpline   # the same for VIN, against its voltage
    conductance: float         # S, seen by a move of SUM away from the held level
    leakage_curve: CubicSpline  # A into SUM against V(INT), DRIVE at VCM, over the swept INT
    closing: Edge
    opening: Edge

    def leakage(self, vint):
        # held at the ends of the sweep, because a spline's extrapolation has no meaning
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
    gain: float                # open-loop gain with the integrator load
    bandwidth: float           # loop unity-gain frequency, Hz
    swing: tuple               # lowest and highest INT, V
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


def from_blocks(blocks):
    temp = blocks["temp"]
    sheet = blocks["sheet_resistance"]
    factor = resistor_factor(sheet, temp)
    loop = blocks["core_loop"]
    dc = blocks["core_dc"]
    pulses = blocks["drive_step"]
    comparator = blocks["comparator"]
    preamp = blocks["comparator_ac"]
    offset = loop["offset_v"]

    ranges = {}
    capacitance = []
    for range_ in RANGES:
        zero = dc[f"current_vcm_{range_}"]
        refp = dc[f"current_refp_{range_}"] - zero
        refn = dc[f"current_refn_{range_}"] - zero
        sweep, current = (np.asarray(values, dtype=float) for values in dc[f"current_vin_{range_}"])

        # C_INT from each reference ramp, which ran with SUM at VCM plus the offset
        step_refp = pulses[f"step_{range_}_refp_v"]
        step_refn = pulses[f"step_{range_}_refn_v"]
        capacitance.append(refp / VREF * (VREF - offset) * CLOCK_S / abs(step_refp))
        capacitance.append(-refn / VREF * (VREF + offset) * CLOCK_S / abs(step_refn))

        closing = edge(-pulses[f"lag_{range_}_refp_clocks"] * step_refp,
                       -pulses[f"lag_{range_}_refn_clocks"] * step_refn)
        opening = edge(pulses[f"release_{range_}_refp_counts"] * step_refp,
                       pulses[f"release_{range_}_refn_counts"] * step_refn)

        ranges[range_] = Range(
            path_current={"refp": refp / factor, "refn": refn / factor, "vcm": 0.0},
            vin_current=spline(sweep, (current - zero) / factor),
            conductance=(refp - refn) / (2 * VREF) / factor,
            leakage_curve=spline(*dc[f"leakage_{range_}"]),
            closing=closing,
            opening=opening,
        )

    return Parameters(
        corner=blocks["corner"], temp=temp, sheet_resistance=sheet, resistor_factor=factor,
        offset=offset, gain=10 ** (loop["gain_db"] / 20), bandwidth=loop["ugf_hz"],
        swing=(blocks["core_swing"]["swing_low_v"], blocks["core_swing"]["swing_high_v"]),
        capacitance=float(np.mean(capacitance)),
        comparator_offset=comparator["offset_v"],
        comparator_delay=max(comparator["delay_rise_s"], comparator["delay_fall_s"]),
        comparator_lag=1 / (2 * math.pi * preamp["bandwidth_hz"]),
        comparator_noise=preamp["noise_rms_v"],
        ranges=ranges,
    )


def load(path):
    return from_blocks(json.loads(Path(path).read_text()))
