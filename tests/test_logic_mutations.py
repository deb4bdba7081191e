import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTATIONS = sorted((ROOT / "tests" / "mutations" / "logic").glob("*.patch"))
BENCH = "benches/logic/taper_slope_ctrl_tb.sv"
DESIGN = "rtl/taper_slope_ctrl.sv"
TIME_LIMIT = 600


def run_bench(folder, patch):
    """Copy the controller and its testbench, apply one patch, and return the failure count."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)

    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                 cwd=folder, capture_output=True, text=True, timeout=60)
        assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", BENCH, DESIGN],
                              cwd=folder, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, f"the testbench does not compile:\n{compiled.stdout}{compiled.stderr}"

    ran = subprocess.run(["vvp", "-N", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                         timeout=TIME_LIMIT)
    (folder / "bench.log").write_text(ran.stdout + ran.stderr)
    assert ran.returncode == 0, f"the testbench did not finish:\n{ran.stdout[-2000:]}{ran.stderr}"

    # exactly one count, matching the listed failures
    counts = re.findall(r"^failures = (\d+)$", ran.stdout, re.MULTILINE)
    assert len(counts) == 1, f"{len(counts)} failure counts in the log"
    listed = len(re.findall(r"^failure: ", ran.stdout, re.MULTILINE))
    assert listed == int(counts[0]), f"{listed} failure lines against a count of {counts[0]}"
    return int(counts[0])


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not on the path"
    assert len(MUTATIONS) >= 4, f"only {len(MUTATIONS)} mutations under tests/mutations/logic"

    runs = {"unpatched": None} | {patch.stem: patch for patch in MUTATIONS}
    folders = {name: tmp_path_factory.mktemp(name) for name in runs}

    def attempt(name):
        try:
            return run_bench(folders[name], runs[name])
        except (AssertionError, subprocess.TimeoutExpired) as error:
            return error

    # the copies run side by side on the cores that this process may use, as signoff counts them
    workers = min(len(runs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(runs, pool.map(attempt, runs)))
    return results


def counted(outcome):
    if isinstance(outcome, Exception):
        pytest.fail(f"the testbench gave no count: {outcome}")
    return outcome


def test_unpatched_design_passes(outcomes):
    assert counted(outcomes["unpatched"]) == 0


@pytest.mark.parametrize("name", [patch.stem for patch in MUTATIONS])
def test_mutation_caught(outcomes, name):
    assert counted(outcomes[name]) >= 1


def test_mutations_declare_themselves():
    for patch in MUTATIONS:
        first = patch.read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), f"{patch.name} begins with '{first}'"
