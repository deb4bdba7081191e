import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTATIONS = sorted((ROOT / "tests" / "mutations" / "model").glob("*.patch"))
# the model reads the controller's localparams from its source
COPIED = ("model", "rtl")
TESTS = "tests/test_model.py"
TIME_LIMIT = 600

# known-answer tests that each mutation must fail, beyond any other test that it fails
CATCHES = {
    "closing_edge_sign": {"test_closing_lag_takes_its_share_of_t1", "test_fixed_closing_charge_shifts_every_result"},
    "opening_edge_sign": {"test_release_adds_its_share_of_t1", "test_fixed_edge_charge_shifts_every_result"},
    "comparator_offset_sign": {"test_comparator_offset_moves_the_zero_result[0.001]",
                               "test_comparator_offset_moves_the_zero_result[-0.001]"},
    "preamp_lag_sign": {"test_preamp_lag_delays_the_t2_decision"},
    "leakage_sign": {"test_leakage_integrates_over_t1"},
    "infinite_gain": {"test_finite_gain_bends_the_t1_ramp"},
    "t2_read_on_falling_edges": {"test_t2_is_read_on_rising_edges"},
}


def run_tests(folder, patch):
    """Copy the model and its tests, apply one patch, and return the names of the passed and failed tests."""
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy(ROOT / TESTS, folder / TESTS)

    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                 cwd=folder, capture_output=True, text=True, timeout=60)
        assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"

    # python -m puts the copy first on the path, so its tests import the patched model
    report = folder / "report.xml"
    ran = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}",
                          TESTS], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "pytest.log").write_text(ran.stdout + ran.stderr)
    assert ran.returncode in (0, 1), f"pytest did not run the tests:\n{ran.stdout[-3000:]}{ran.stderr[-2000:]}"
    assert report.is_file(), "pytest wrote no report"

    passed, failed = set(), set()
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        outcome = failed if case.find("failure") is not None or case.find("error") is not None else passed
        if case.find("skipped") is not None:
            raise AssertionError(f"{case.get('name')} was skipped")
        outcome.add(case.get("name"))
    assert passed or failed, "the report holds no test"
    return passed, failed


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    assert shutil.which("patch"), "patch is not on the path"
    assert len(MUTATIONS) >= len(CATCHES), f"only {len(MUTATIONS)} mutations under tests/mutations/model"

    runs = {"unpatched": None} | {patch.stem: patch for patch in MUTATIONS}
    folders = {name: tmp_path_factory.mktemp(name) for name in runs}

    def attempt(name):
        try:
            return run_tests(folders[name], runs[name])
        except (AssertionError, subprocess.TimeoutExpired, ElementTree.ParseError) as error:
            return error

    # each copy takes one core for about 15 s
    workers = min(len(runs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(runs, pool.map(attempt, runs)))


def ran(outcome):
    if isinstance(outcome, Exception):
        pytest.fail(f"the model's tests did not run: {outcome}")
    return outcome


def test_unpatched_model_passes(outcomes):
    passed, failed = ran(outcomes["unpatched"])
    assert not failed, f"failed without a patch: {sorted(failed)}"
    assert len(passed) >= 40


def test_every_listed_mutation_has_a_patch():
    assert sorted(CATCHES) == sorted(patch.stem for patch in MUTATIONS)


@pytest.mark.parametrize("name", [patch.stem for patch in MUTATIONS])
def test_mutation_caught(outcomes, name):
    passed, failed = ran(outcomes[name])
    assert failed, f"{name} passed every test"
    missed = CATCHES.get(name, set()) - failed
    assert not missed, f"{name} passed {sorted(missed)}; it failed {sorted(failed)}"


def test_mutations_declare_themselves():
    for patch in MUTATIONS:
        first = patch.read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), f"{patch.name} begins with '{first}'"
