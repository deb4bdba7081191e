from dataclasses import dataclass

import numpy as np

from model import controller
from model.controller import Calibration
from model.parameters import CLOCK_S, HELD, VCM, VREF

REFERENCE = {"refp": VCM + VREF, "refn": VCM - VREF}

# integration steps, in clocks: whole clocks in T1, half clocks where the comparator decides
T1_STEP = 1.0
DECISION_STEP = 0.5


@dataclass
class Conversion:
    polarity: int
    t2: int
    t3: int
    limit_hit: bool
    magnitude: int           # controller's magnitude, 32nds of a count
    exact_magnitude: float   # the same from the crossing times, without quantisation
    vint_t1: float           # INT - VCM at the polarity sample


class Integrator:
    """C_INT, the op-amp with its offset and finite gain, the range resistors, and leakage into SUM.

    The state is the voltage across C_INT (INT - SUM). The op-amp holds SUM at VCM plus its offset,
    less INT's excursion over the gain, so every path's current sees that small move of SUM. Past
    the op-amp's swing INT stops and SUM takes up the rest of C_INT's voltage.
    """

    def __init__(self, parameters, range_):
        self.parameters = parameters
        self.range = range_
        self.vcap = 0.0

    def output(self, vcap):
        gain = self.parameters.gain
        excursion = np.asarray(vcap) * gain / (1 + gain)
        return np.clip(VCM + self.parameters.offset + excursion, *self.parameters.swing)

    def current(self, path, drive, vcap):
        """Current into SUM for a path at its drive voltage, with C_INT at vcap."""
        range_ = self.parameters.ranges[self.range]
        vint = self.output(vcap)
        sum_move = vint - np.asarray(vcap) - HELD
        return range_.current(path, drive) - range_.conductance * sum_move + range_.leakage(vint)

    def run(self, path, drive, step):
        """Trajectory of vcap over consecutive steps of the given length in clocks, drive per step midpoint."""
        drive = np.asarray(drive, dtype=float)
        dt = step * CLOCK_S / self.parameters.capacitance
        vcap = np.full(drive.size + 1, self.vcap)
        # two passes: finite gain and leakage are evaluated on the first pass's trajectory
        for _ in range(2):
            current = self.current(path, drive, vcap[:-1])
            vcap = self.vcap - np.concatenate(([0.0], np.cumsum(current))) * dt
        low, high = self.parameters.swing
        vint = self.output(vcap)
        if np.any(vint <= low) or np.any(vint >= high):
            # a clipped op-amp lets SUM follow C_INT, a feedback too strong for the passes above,
            # so the phase is stepped one point at a time
            vcap[0] = self.vcap
            for index in range(drive.size):
                vcap[index + 1] = vcap[index] - float(self.current(path, drive[index:index + 1],
                                                                   vcap[index:index + 1])[0]) * dt
        return vcap

    def edge(self, path, drive, closing):
        if path == "vcm":
            return
        range_ = self.parameters.ranges[self.range]
        self.vcap += (range_.closing if closing else range_.opening).charge(drive)


class Comparator:
    def __init__(self, parameters, noise=None):
        self.parameters = parameters
        self.noise = noise

    def decide(self, vint):
        """Decisions on an array of INT levels, each seen at its rising edge."""
        level = np.asarray(vint) - VCM - self.parameters.comparator_offset
        if self.noise is not None:
            level = level + self.noise.normal(0.0, self.parameters.comparator_noise, level.shape)
        return (level > 0).astype(int)


class Converter:
    """The analog core and the controller's phase sequence, clock by clock.

    Time runs in clocks from the falling edge at which reset opens. Paths for T1 switch on rising
    edges, T2 opens and closes on falling edges, and T3 closes on a rising and opens on a falling
    edge. The comparator decides on rising edges and the controller reads it on the next falling edge.
    """

    def __init__(self, parameters, noise_seed=None, calibration=None):
        self.parameters = parameters
        self.comparator = Comparator(parameters, None if noise_seed is None else np.random.default_rng(noise_seed))
        self.calibration = calibration or Calibration()
        self.calibration_steps = ()
        # the preamp lags a ramp by its time constant, so INT is seen that much earlier
        self.seen_lag = parameters.comparator_lag / CLOCK_S
        if parameters.comparator_delay > CLOCK_S / 2:
            raise ValueError(f"comparator decision of {parameters.comparator_delay * 1e9:.1f} ns "
                             "misses the falling edge that reads it")

    def seen(self, times, trajectory, start, step):
        """INT at each decision time, from a trajectory sampled every step clocks from start."""
        grid = start + step * np.arange(trajectory.size)
        return np.interp(np.asarray(times) - self.seen_lag, grid, trajectory)

    def conversion(self, range_, t1_path, t1_clocks, vin=None, forced=None):
        """One conversion, T1 through T3; vin is a function of time in seconds, for the input path."""
        integrator = Integrator(self.parameters, range_)

        # T1 on rising edges, exactly t1_clocks long
        t1_start = 0.5
        midpoints = t1_start + T1_STEP * (np.arange(int(t1_clocks / T1_STEP)) + 0.5)
        if t1_path == "vin":
            drive = vin(midpoints * CLOCK_S)
            drive_close, drive_open = vin(t1_start * CLOCK_S), vin((t1_start + t1_clocks) * CLOCK_S)
        else:
            level = REFERENCE.get(t1_path, VCM)
            drive = np.full(midpoints.size, level)
            drive_close = drive_open = level
        integrator.edge(t1_path, drive_close, closing=True)
        trajectory = integrator.run(t1_path, drive, T1_STEP)
        integrator.vcap = trajectory[-1]
        t1_end = t1_start + t1_clocks
        vint_t1 = float(integrator.output(integrator.vcap) - VCM)

        # polarity from the rising edge at which T1 ends, the integrator seen a little earlier
        seen = self.seen([t1_end], integrator.output(trajectory), t1_start, T1_STEP)
        polarity = int(self.comparator.decide(seen)[0]) if forced is None else forced
        integrator.edge(t1_path, drive_open, closing=False)

        # VCM for half a clock, then T2 from the falling edge
        integrator.vcap = integrator.run("vcm", [VCM], 0.5)[-1]
        t2_limit = controller.T2_SLOW_LIMIT if range_ == "slow" else controller.T2_FAST_LIMIT
        t2_path = "refp" if polarity else "refn"
        t2, t2_crossing, limit_hit = self.deintegrate(integrator, t2_path, t2_limit, polarity, returning=False)

        t3 = 0
        t3_crossing = 0.0
        if range_ == "fast" and not limit_hit:
            # settle with DRIVE at VCM, the range switch changing after one clock
            integrator.vcap = integrator.run("vcm", [VCM], 1.0)[-1]
            integrator.range = "slow"
            integrator.vcap = integrator.run("vcm", [VCM], 1.5)[-1]
            t3_path = "refn" if polarity else "refp"
            t3_limit = controller.T3_FORCED_LIMIT if forced is not None else controller.T3_LIMIT
            t3, t3_crossing, limit_hit = self.deintegrate(integrator, t3_path, t3_limit, polarity, returning=True)

        magnitude = controller.magnitude(range_, t2, t3)
        # between transitions: the slow count centres on the T2 crossing, the fast one on the T3 crossing
        if range_ == "slow":
            exact = 32.0 * t2_crossing
        else:
            exact = 32.0 * t2 - 2.0 * t3_crossing
        return Conversion(polarity=polarity, t2=t2, t3=t3, limit_hit=limit_hit, magnitude=magnitude,
                          exact_magnitude=exact, vint_t1=vint_t1)

    def deintegrate(self, integrator, path, limit, polarity, returning):
        """Counts of a T2 (returning False) or T3 phase, and its crossing time in clocks from its start.

        T2 is read on the rising edges half a clock after each count starts and opens on the falling
        edge after the read that saw the crossing. T3 closes on a rising edge, is read from that edge
        on, and opens on the falling edge after the read that saw INT back on its first side.
        """
        drive = REFERENCE[path]
        first_read = 0.0 if returning else 0.5
        integrator.edge(path, drive, closing=True)
        steps = int(np.ceil((limit + 1) / DECISION_STEP))
        vcap = integrator.run(path, np.full(steps, drive), DECISION_STEP)
        vint = integrator.output(vcap)
        reads = first_read + np.arange(limit)
        decisions = self.comparator.decide(self.seen(reads, vint, 0.0, DECISION_STEP))
        done = decisions == polarity if returning else decisions != polarity
        hits = np.flatnonzero(done)
        limit_hit = hits.size == 0
        count = limit if limit_hit else int(hits[0]) + 1

        # where the threshold was crossed, as the comparator sees it, between two integration steps
        level = vint - VCM - self.parameters.comparator_offset
        side = -1 if bool(polarity) != returning else 1
        beyond = np.flatnonzero(side * level > 0)
        if beyond.size == 0:
            crossing = float(count)
        elif beyond[0] == 0:
            crossing = self.seen_lag
        else:
            index = int(beyond[0])
            fraction = level[index - 1] / (level[index - 1] - level[index])
            crossing = (index - 1 + fraction) * DECISION_STEP + self.seen_lag

        duration = count - 0.5 if returning else count
        integrator.vcap = float(vcap[int(round(duration / DECISION_STEP))])
        integrator.edge(path, drive, closing=False)
        return count, crossing, limit_hit

    def result(self, range_, vin):
        """CODE and OVER of one result: the zero conversion, then the signal conversion."""
        t1_clocks = controller.T1_SLOW_CLOCKS if range_ == "slow" else controller.T1_FAST_CLOCKS
        zero = self.conversion(range_, "vcm", t1_clocks)
        signal = self.conversion(range_, "vin", t1_clocks, vin=vin)
        return self.code(range_, zero, signal)

    def code(self, range_, zero, signal, exact=False, calibration=None):
        calibration = calibration or self.calibration
        results = [controller.corrected(conversion.exact_magnitude if exact else conversion.magnitude,
                                        conversion.polarity, range_, calibration, exact=exact)
                   for conversion in (zero, signal)]
        if exact:
            return results[1] - results[0], zero.limit_hit or signal.limit_hit
        return controller.result(*results, zero.limit_hit or signal.limit_hit, signal.polarity)

    def calibrate(self):
        """The calibration sequence in the fast range; the stored values replace the converter's own."""
        full = self.conversion("fast", "refn", controller.T1_FAST_CLOCKS)
        half = self.conversion("fast", "refn", controller.T1_HALF_CLOCKS)
        zero_refp = self.conversion("fast", "vcm", controller.T1_FORCED_CLOCKS, forced=1)
        zero_refn = self.conversion("fast", "vcm", controller.T1_FORCED_CLOCKS, forced=0)
        self.calibration_steps = (full, half, zero_refp, zero_refn)
        limit_hit = any(step.limit_hit for step in self.calibration_steps)
        self.calibration = controller.calibrated(full.magnitude, half.magnitude, zero_refp.magnitude,
                                                 zero_refn.magnitude, limit_hit, self.calibration)
        return self.calibration
