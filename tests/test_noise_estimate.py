import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise_estimate  # noqa: E402

T1 = 0.02
TC = (16 + 65536 + 1 + noise_estimate.T2_SLOW_LIMIT) / 3.2768e6
FREQUENCY = np.geomspace(1.0, 1e7, 141)


def write_density(path, frequency, density):
    path.write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))


def write_run(folder, core_density=None, preamp_density=None, log=None):
    white = np.full_like(FREQUENCY, 50e-9)
    write_density(folder / "noise_core.dat", FREQUENCY, white if core_density is None else core_density)
    write_density(folder / "noise_preamp.dat", FREQUENCY, white if preamp_density is None else preamp_density)
    (folder / "run.log").write_text(log if log is not None else "r_slow_ohm = 1.6e7\nrc_slow_s = 2.0e-3\n")


def run_script(folder, temp="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "model.noise_estimate"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and not line.startswith("note"):
            values[name] = float(value)
    return values


def test_constants():
    assert noise_estimate.T1 == pytest.approx(T1, rel=1e-12)
    assert noise_estimate.TC == pytest.approx(TC, rel=1e-12)


# white S0 with two windows that do not overlap gives S0 / T1
def test_white_density():
    s0 = 1e-14
    variance = noise_estimate.weighted_variance(FREQUENCY, np.full_like(FREQUENCY, s0))
    assert variance == pytest.approx(s0 / T1, rel=0.01)


def test_white_density_catches_t1():
    s0 = 1e-14
    power = np.full_like(FREQUENCY, s0)
    assert noise_estimate.weighted_variance(FREQUENCY, power, t1=2 * T1) == pytest.approx(s0 / (2 * T1), rel=0.01)
    assert noise_estimate.weighted_variance(FREQUENCY, power, t1=T1 / 2) == pytest.approx(2 * s0 / T1, rel=0.01)


# a density that falls steeply from 1 Hz is removed by the zero-conversion difference (sin^2, not cos^2)
def test_low_frequency_density_is_removed():
    frequency = np.geomspace(1.0, 1e4, 801)
    s0 = 1e-12
    power = s0 / frequency**6

    def exact(f):
        return np.sinc(f * T1) ** 2 * 4 * np.sin(np.pi * f * TC) ** 2

    def swapped(f):
        return np.sinc(f * T1) ** 2 * 4 * np.cos(np.pi * f * TC) ** 2

    expected = integrate.quad(lambda f: s0 / f * exact(f), 0, 1)[0]
    expected += integrate.quad(lambda f: s0 / f**6 * exact(f), 1, 100, limit=500)[0]
    wrong = integrate.quad(lambda f: s0 / f**6 * swapped(f), 1, 100, limit=500)[0]

    variance = noise_estimate.weighted_variance(frequency, power)
    assert variance == pytest.approx(expected, rel=0.02)
    assert variance < 0.05 * wrong


def test_figures(tmp_path):
    preamp = np.full_like(FREQUENCY, 100e-9)
    write_run(tmp_path, preamp_density=preamp)
    result = run_script(tmp_path, temp="70")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    resistor = math.sqrt(4 * 1.380649e-23 * 343.15 * 1.6e7 / T1)
    core = 50e-9 / math.sqrt(T1)
    preamp_rms = 100e-9 * math.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    preamp_input = preamp_rms * 2.0e-3 / T1 * math.sqrt(2)
    assert values["resistor_uv_rms"] == pytest.approx(resistor * 1e6, rel=0.01)
    assert values["core_uv_rms"] == pytest.approx(core * 1e6, rel=0.01)
    assert values["preamp_uv_rms"] == pytest.approx(preamp_input * 1e6, rel=0.01)
    total = math.sqrt(resistor**2 + core**2 + preamp_input**2)
    assert values["input_uv_rms"] == pytest.approx(total * 1e6, rel=0.01)
    assert any(line.startswith("note:") and "by hand" in line for line in result.stdout.splitlines())
    assert any(line.startswith("note:") and "estimate" in line for line in result.stdout.splitlines())


def test_later_run_value_wins(tmp_path):
    write_run(tmp_path, log="r_slow_ohm = 1e3\nrc_slow_s = 1e-3\nr_slow_ohm = 1.6e7\n")
    values = figures(run_script(tmp_path, temp="70").stdout)
    assert values["resistor_uv_rms"] == pytest.approx(3.894, rel=0.01)


@pytest.mark.parametrize("case", [
    "missing_core", "missing_preamp", "missing_log", "empty_core", "three_columns",
    "word", "zero_frequency", "negative_density", "nan_density", "falling_frequency",
    "no_r_slow", "no_rc_slow", "bad_r_slow", "no_temp", "bad_temp",
])
def test_bad_input_fails(tmp_path, case):
    write_run(tmp_path)
    core = tmp_path / "noise_core.dat"
    log = tmp_path / "run.log"
    good = core.read_text().splitlines()
    temp = "27"
    if case == "missing_core":
        core.unlink()
    elif case == "missing_preamp":
        (tmp_path / "noise_preamp.dat").unlink()
    elif case == "missing_log":
        log.unlink()
    elif case == "empty_core":
        core.write_text("")
    elif case == "three_columns":
        core.write_text("\n".join(good[:5] + ["1e3 1e-8 7"] + good[6:]) + "\n")
    elif case == "word":
        core.write_text("\n".join(good[:5] + ["frequency density"] + good[6:]) + "\n")
    elif case == "zero_frequency":
        core.write_text("\n".join(["0 1e-8"] + good) + "\n")
    elif case == "negative_density":
        core.write_text("\n".join(good[:5] + [good[5].split()[0] + " -1e-8"] + good[6:]) + "\n")
    elif case == "nan_density":
        core.write_text("\n".join(good[:5] + [good[5].split()[0] + " nan"] + good[6:]) + "\n")
    elif case == "falling_frequency":
        core.write_text("\n".join(good[:5] + [good[7], good[6]] + good[8:]) + "\n")
    elif case == "no_r_slow":
        log.write_text("rc_slow_s = 2e-3\n")
    elif case == "no_rc_slow":
        log.write_text("r_slow_ohm = 1.6e7\n")
    elif case == "bad_r_slow":
        log.write_text("r_slow_ohm = -1.6e7\nrc_slow_s = 2e-3\n")
    elif case == "no_temp":
        temp = None
    elif case == "bad_temp":
        temp = "warm"

    result = run_script(tmp_path, temp=temp)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_controller_parameter_reads_one_localparam(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("  localparam int T2_SLOW_LIMIT = 4800;\n  localparam int T2_FAST_LIMIT = 288;\n")
    assert noise_estimate.controller_parameter("T2_SLOW_LIMIT", source) == 4800
    assert noise_estimate.controller_parameter("T2_FAST_LIMIT", source) == 288


@pytest.mark.parametrize("text", ["", "localparam int T2_SLOW_LIMIT = ;\n",
                                  "localparam int T2_SLOW_LIMIT = 4800;\nlocalparam int T2_SLOW_LIMIT = 4608;\n"])
def test_controller_parameter_missing_or_garbled_fails(tmp_path, text):
    source = tmp_path / "ctrl.sv"
    source.write_text(text)
    with pytest.raises(RuntimeError):
        noise_estimate.controller_parameter("T2_SLOW_LIMIT", source)
