import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "design" / "taper_slope.spice"
FIXTURE = ROOT / "benches" / "converter.inc"

BLOCK_RUNS = ("core_dc", "core_leakage", "core_swing", "comparator", "comparator_ac", "drive_step")

ECHO = re.compile(r"^(\w+) = (\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
# ngspice errors, and the d_cosim messages of a controller that did not load
FAILURE = re.compile(r"\berror\b|warning: .*singular|timestep too small|aborted|no such|\bfailed\b|unable to open|mismatched",
                     re.IGNORECASE)
# The op-amp's dc loop through the kit's behavioural resistors often needs gmin stepping, on the way
# to which ngspice may meet a singular matrix or a failed stepping method. It then hands over to the
# next method, and a run whose last method fails too ends in an error line, so these warnings alone
# are no failure.
STEPPING = re.compile(r"^warning: ((dynamic |true )?(gmin|source) stepping failed|singular matrix:)", re.IGNORECASE)

# figures each block run must print, beyond its data files
RANGE_FIGURES = [f"{kind}_{range_}_v" for range_ in ("fast", "slow") for kind in ("offset", "vcm_shift")]
PATH_FIGURES = [f"{kind}_{path}_{range_}{unit}" for range_ in ("fast", "slow") for path in ("refp", "refn")
                for kind, unit in (("current", ""), ("sum", "_v"))]
EXPECTED = {
    "core_dc": RANGE_FIGURES + PATH_FIGURES + [f"{kind}_{range_}{unit}" for range_ in ("fast", "slow")
                                                for kind, unit in (("vin_start", "_s"), ("vin_level", "_s"),
                                                                   ("vin_levels", ""))],
    "core_leakage": [f"leakage_{side}_level_{kind}_v" for side in ("low", "high") for kind in ("int", "drop")],
    "core_swing": ["opamp_offset_v", "fall_start_s", "fall_end_s", "rise_start_s", "rise_end_s"],
    "comparator": ["offset_v", "delay_rise_s", "delay_fall_s", "opamp_offset_v"],
    "comparator_ac": ["preamp_gain", "bandwidth_hz"],
    "drive_step": ["opamp_offset_v"] + [f"{kind}_{range_}_{path}_{unit}"
                                        for range_ in ("fast", "slow") for path in ("refp", "refn")
                                        for kind, unit in (("step", "v"), ("lag", "clocks"), ("release", "counts"))],
}

# data files and the columns that each holds
DATA_FILES = {
    "core_dc": {"current_vin.dat": 4},
    "core_swing": {"swing.dat": 4},
    "comparator_ac": {"noise_totals.txt": None},
}

# op-amp offset as each transient block run reads it at the end of a reset
OFFSETS = {"core_dc": ["offset_fast_v", "offset_slow_v"], "core_swing": ["opamp_offset_v"],
           "comparator": ["opamp_offset_v"], "drive_step": ["opamp_offset_v"]}

# VIN steps are read this far into each, when the path has settled
SETTLED = 0.95

# INT window for the gain, and the fall that marks the edge of the swing
GAIN_WINDOW_V = 0.02
GAIN_GRID_V = 0.01
SWING_FALL_DB = 20.0
MID_GAIN_SPAN_V = 0.2


class BlockRunError(RuntimeError):
    pass


def environment():
    """Corner and netlist of this run, as signoff hands them to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def joined(lines):
    """Netlist lines with their continuations joined, comments and blank lines left out."""
    cards = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:].strip()
        else:
            cards.append(text)
    return cards


def expand(path, seen=()):
    """A deck's lines with its includes written out, the analog top without its leaf blocks."""
    path = Path(path)
    if path.resolve() in seen:
        raise BlockRunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).replace("$ROOT", str(ROOT)))
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise BlockRunError(f"{path.name} includes {target}, which is missing")
        if target.resolve() == TOP.resolve():
            # the leaf blocks come from signoff's netlist, which holds the extracted core
            lines.extend(text for text in target.read_text().splitlines() if not INCLUDE.match(text.strip()))
        else:
            lines.extend(expand(target, (*seen, path.resolve())))
    return lines


def top_level(cards):
    """Element cards outside subcircuits and control blocks."""
    depth = 0
    control = False
    for card in cards:
        word = card.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not control and not word.startswith("."):
            yield card


def instances(cards):
    return [" ".join(card.split()).lower() for card in top_level(cards) if card[0] in "xX"]


def check_draw_order(lines, label):
    """Fails unless the deck instantiates the analog top alone, exactly as the converter fixture does.

    Mismatch is drawn device by device in the order of expansion, so any kit device ahead of the top,
    or another instance, would hand the top's devices other draws than the conversion benches get.
    """
    fixture = instances(joined(FIXTURE.read_text().splitlines()))
    if len(fixture) != 1:
        raise BlockRunError(f"{FIXTURE.name} holds {len(fixture)} instances, so the draw order of its top is unknown")
    cards = joined(lines)
    found = instances(cards)
    if found != fixture:
        raise BlockRunError(f"{label}: instances {found} differ from the converter fixture's {fixture}")
    for card in top_level(cards):
        name = card.split()[0].lower()
        if name[0] in "mqdjz" or (name[0] in "rc" and len(card.split()) > 3
                                  and not re.match(r"^[-+\d.{]", card.split()[3])):
            raise BlockRunError(f"{label}: '{card}' may draw mismatch ahead of the top")


def write_deck(name, folder, header, netlist, parameters=None):
    """The deck written out for ngspice, with figures of earlier block runs as parameters."""
    lines = expand(DECKS / f"{name}.sp")
    check_draw_order(lines[1:], name)
    given = [f".param {key} = {value!r}" for key, value in (parameters or {}).items()]
    deck = [lines[0], f".include {header}", f".include {netlist}", *given, *lines[1:]]
    path = Path(folder) / f"{name}.cir"
    path.write_text("\n".join(deck) + "\n")
    return path


def read_echoes(log):
    values = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockRunError(f"unparsed figure line '{line.strip()}'") from None
    return values


def read_columns(path, count):
    """Columns of a data file written with wr_singlescale, each row finite."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BlockRunError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"{path.name}: unparsed row ({error})") from None
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path.name}: expected at least two rows of {count} finite columns")
    return data.T


def vin_steps(values, range_, time, vin, current, level):
    """VIN, its pin current and SUM at the end of each VIN step of a range."""
    count = int(values[f"vin_levels_{range_}"])
    times = values[f"vin_start_{range_}_s"] + (np.arange(count) + SETTLED) * values[f"vin_level_{range_}_s"]
    if count < 3 or times[-1] > time[-1]:
        raise BlockRunError(f"core_dc: the {range_} VIN steps run past the end of the transient")
    return [np.interp(times, time, column) for column in (vin, current, level)]


def comparator_noise(path, gain):
    """Input-referred rms noise of the comparator's own devices from the integrated noise of every device.

    A device's total is the entry whose name holds no further generator, such as the .id or .1overf
    of a MOSFET, below it.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path.name} was not written")
    totals = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockRunError(f"{path.name}: unparsed line '{line.strip()}'") from None
    comparator = [name for name in totals if ".xdut.xcmp." in name]
    devices = [name for name in comparator if any(other.startswith(name + ".") for other in comparator)]
    if "onoise_total" not in totals or not devices:
        raise BlockRunError(f"{path.name}: no total or no device of the comparator")
    if gain <= 0:
        raise BlockRunError(f"comparator preamp gain {gain} is not positive")
    return math.sqrt(sum(totals[name] ** 2 for name in devices)) / gain


def gain_curve(vint, error):
    """Incremental gain dINT/d(VCM - SUM) over a grid of INT, from a straight line in each window."""
    order = np.argsort(vint)
    vint = vint[order]
    error = error[order]
    grid = np.arange(np.ceil(vint[0] / GAIN_GRID_V), np.floor(vint[-1] / GAIN_GRID_V) + 1) * GAIN_GRID_V
    levels = []
    gains = []
    for level in grid:
        inside = np.abs(vint - level) <= GAIN_WINDOW_V
        if np.count_nonzero(inside) < 4 or np.ptp(vint[inside]) < GAIN_WINDOW_V:
            continue
        slope = np.polyfit(vint[inside], error[inside], 1)[0]
        levels.append(level)
        gains.append(1 / slope if slope > 0 else math.inf)
    return np.array(levels), np.array(gains)


def swing_edge(levels, gains, middle, limit, downward):
    """INT at which the gain first falls below the limit, walking away from the middle of the swing."""
    order = np.argsort(levels)[::-1] if downward else np.argsort(levels)
    levels = levels[order]
    gains = gains[order]
    past = (levels <= middle) if downward else (levels >= middle)
    levels = levels[past]
    gains = gains[past]
    below = np.flatnonzero(gains < limit)
    if below.size == 0 or below[0] == 0:
        side = "low" if downward else "high"
        raise BlockRunError(f"core_swing: the {side} ramp never saw the gain fall {SWING_FALL_DB:.0f} dB")
    index = int(below[0])

    # between the two grid points, on the logarithm of the gain
    inside, outside = np.log(gains[index - 1]), np.log(gains[index])
    fraction = (inside - np.log(limit)) / (inside - outside)
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def ramp_bandwidth(time, vint, error, falling, rising, middle):
    """Loop unity-gain frequency from the error that a ramp needs, (dINT/dt) / (2 pi f), both ramps
    compared at the same levels of INT near the middle so that the static error cancels."""
    levels = middle + np.linspace(-MID_GAIN_SPAN_V, MID_GAIN_SPAN_V, 9)
    slopes = []
    errors = []
    for ramp in (falling, rising):
        order = np.argsort(vint[ramp])
        slopes.append(np.median(np.gradient(vint[ramp], time[ramp])))
        errors.append(np.interp(levels, vint[ramp][order], error[ramp][order]))
    difference = np.median(errors[1] - errors[0])
    if not slopes[0] < 0 < slopes[1] or difference <= 0:
        raise BlockRunError("core_swing: the ramps did not slew the way the loop bandwidth needs")
    return float((slopes[1] - slopes[0]) / difference / (2 * math.pi))


def swing_from_ramps(values, time, vint, vsum, vcm):
    """Op-amp swing where the incremental gain has fallen 20 dB below that around the middle of its range."""
    error = vcm - vsum
    falling = (time >= values["fall_start_s"]) & (time <= values["fall_end_s"])
    rising = (time >= values["rise_start_s"]) & (time <= values["rise_end_s"])
    if np.count_nonzero(falling) < 10 or np.count_nonzero(rising) < 10:
        raise BlockRunError("core_swing: too few points on a ramp")
    fall_levels, fall_gains = gain_curve(vint[falling], error[falling])
    rise_levels, rise_gains = gain_curve(vint[rising], error[rising])
    middle = float(np.median(vcm)) + values["opamp_offset_v"]
    near = np.concatenate((fall_gains[np.abs(fall_levels - middle) <= MID_GAIN_SPAN_V],
                           rise_gains[np.abs(rise_levels - middle) <= MID_GAIN_SPAN_V]))
    near = near[np.isfinite(near)]
    if near.size < 4:
        raise BlockRunError("core_swing: too few gain points about the middle of the swing")
    mid_gain = float(np.median(near))
    limit = mid_gain / 10 ** (SWING_FALL_DB / 20)
    return {"mid_gain": mid_gain, "loop_bandwidth_hz": ramp_bandwidth(time, vint, error, falling, rising, middle),
            "swing_low_v": swing_edge(fall_levels, fall_gains, middle, limit, downward=True),
            "swing_high_v": swing_edge(rise_levels, rise_gains, middle, limit, downward=False)}


def run_ngspice(deck, label, timeout=1800):
    """Log of a batch run in the deck's folder; a non-zero exit or an error line fails it."""
    deck = Path(deck)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    log = log_path.read_text()
    if result.returncode != 0:
        raise BlockRunError(f"{label}: ngspice exited with {result.returncode}, see {log_path}")
    failures = [line for line in log.splitlines() if FAILURE.search(line) and not STEPPING.match(line.strip())]
    if failures:
        raise BlockRunError(f"{label}: {failures[0].strip()}")
    return log


def run_block(name, env, parameters=None, timeout=1800):
    folder = Path(env["SIGNOFF_DIR"])
    # data files are removed first, so a run that writes none fails rather than reads an old one
    for data in DATA_FILES.get(name, {}):
        (folder / data).unlink(missing_ok=True)
    deck = write_deck(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], parameters)
    start = time.monotonic()
    log = run_ngspice(deck, name, timeout)
    values = read_echoes(log)
    values["seconds"] = round(time.monotonic() - start, 1)
    missing = [figure for figure in EXPECTED[name] if figure not in values]
    if missing:
        raise BlockRunError(f"{name}: no value for {', '.join(missing)}")
    bad = [figure for figure in EXPECTED[name] if not np.isfinite(values[figure])]
    if bad:
        raise BlockRunError(f"{name}: {', '.join(bad)} not finite")

    if name == "core_dc":
        waveform = read_columns(folder / "current_vin.dat", 4)
        for range_ in ("fast", "slow"):
            values[f"current_vin_{range_}"] = [column.tolist() for column in vin_steps(values, range_, *waveform)]
    elif name == "core_swing":
        values.update(swing_from_ramps(values, *read_columns(folder / "swing.dat", 4)))
    elif name == "comparator_ac":
        values["noise_rms_v"] = comparator_noise(folder / "noise_totals.txt", values["preamp_gain"])
    return values


def run_all(env=None):
    """Every block run at this corner, in turn; the results are also kept as blocks.json."""
    env = env or environment()
    results = {"corner": env["SIGNOFF_CORNER"], "temp": float(env["SIGNOFF_TEMP"]),
               "header": env["SIGNOFF_HEADER"]}
    for name in BLOCK_RUNS:
        # the leakage run puts SUM either side of the level at which core_dc found the op-amp holding it
        parameters = {"opamp_offset": results["core_dc"]["offset_slow_v"]} if name == "core_leakage" else None
        results[name] = run_block(name, env, parameters)
    results["sheet_resistance"] = sheet_resistance(env["SIGNOFF_HEADER"])
    Path(env["SIGNOFF_DIR"], "blocks.json").write_text(json.dumps(results, indent=1))
    return results


def sheet_resistance(header):
    """res_xhigh_po sheet resistance of the corner, from the kit's parameter file that the header names."""
    text = Path(header).read_text()
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-\d.eE+]+)", text, re.MULTILINE)
    files = re.findall(r"^\.include\s+(\S*parameters_res_\w+\.spice)", text, re.MULTILINE)
    if not factor or len(files) != 1:
        raise BlockRunError(f"{header}: no corner_factor or no single resistor parameter file")
    parameters = Path(files[0]).read_text()
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([-\d.]+)\+corner_factor\*([-\d.]+)\}", parameters)
    if not match:
        raise BlockRunError(f"{files[0]}: no res_xhigh_po sheet resistance")
    return float(match.group(1)) + float(factor.group(1)) * float(match.group(2))
