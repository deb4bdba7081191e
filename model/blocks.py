import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

BLOCK_RUNS = ("core_dc", "core_loop", "core_swing", "comparator", "comparator_ac", "drive_step")

ECHO = re.compile(r"^(\w+) = (\S+)\s*$")
# ngspice errors, and the d_cosim messages of a controller that did not load
FAILURE = re.compile(r"\berror\b|warning: .*singular|timestep too small|aborted|no such|\bfailed\b|unable to open|mismatched",
                     re.IGNORECASE)

# figures each block run must print, beyond its data files
EXPECTED = {
    "core_dc": [f"current_{path}_{range_}" for range_ in ("fast", "slow") for path in ("vcm", "refp", "refn")],
    "core_loop": ["offset_v", "gain_db", "ugf_hz"],
    "core_swing": ["swing_high_v", "swing_low_v"],
    "comparator": ["offset_v", "memory_v", "delay_rise_s", "delay_fall_s"],
    "comparator_ac": ["preamp_gain", "bandwidth_hz", "noise_rms_v"],
    "drive_step": [f"{kind}_{range_}_{path}_{unit}"
                   for range_ in ("fast", "slow") for path in ("refp", "refn")
                   for kind, unit in (("step", "v"), ("lag", "clocks"), ("release", "counts"))],
}
DATA_FILES = {
    "core_dc": ["leakage_fast.dat", "leakage_slow.dat", "current_vin_fast.dat", "current_vin_slow.dat"],
}


class BlockRunError(RuntimeError):
    pass


def environment():
    """Corner and netlist of this run, as signoff hands them to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_deck(name, folder, header, netlist):
    source = DECKS / f"{name}.sp"
    lines = source.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", *lines[1:]]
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


def read_columns(path):
    """Sweep and value columns of a wrdata file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BlockRunError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise BlockRunError(f"{path.name}: expected two finite columns")
    return data[:, 0], data[:, 1]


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
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise BlockRunError(f"{label}: {failures[0].strip()}")
    return log


def run_block(name, env, timeout=1800):
    folder = Path(env["SIGNOFF_DIR"])
    deck = write_deck(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    log = run_ngspice(deck, name, timeout)
    values = read_echoes(log)
    missing = [figure for figure in EXPECTED[name] if figure not in values]
    if missing:
        raise BlockRunError(f"{name}: no value for {', '.join(missing)}")
    bad = [figure for figure in EXPECTED[name] if not np.isfinite(values[figure])]
    if bad:
        raise BlockRunError(f"{name}: {', '.join(bad)} not finite")
    for data in DATA_FILES.get(name, []):
        sweep, value = read_columns(folder / data)
        values[data.removesuffix(".dat")] = [sweep.tolist(), value.tolist()]
    return values


def run_all(env=None):
    """Every block run at this corner, in turn; the results are also kept as blocks.json."""
    env = env or environment()
    results = {"corner": env["SIGNOFF_CORNER"], "temp": float(env["SIGNOFF_TEMP"]),
               "header": env["SIGNOFF_HEADER"]}
    for name in BLOCK_RUNS:
        results[name] = run_block(name, env)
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
