import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import inl, nmrr_db, sinc_rejection_db, worst, worst_phase  # noqa: E402

CLOCK_HZ = 3.2768e6
T1 = 65536 / CLOCK_HZ
INTERFERER = 10e-3
POINTS = 201
X = np.linspace(-1.0, 1.0, POINTS)


def bowed(height):
    return 2.0 * X + 0.3 + height * (X ** 2 - 1.0)


def best_fit_height(height, points=POINTS):
    # the mean of x^2 over evenly spaced points on [-1, 1] is (N + 1) / (3 (N - 1))
    return abs(height) * (1.0 - (points + 1) / (3.0 * (points - 1)))


def sampled_errors(frequency, phases):
    time = (np.arange(65536) + 0.5) / CLOCK_HZ
    interferer = INTERFERER * np.sin(2 * np.pi * frequency * time[None, :] + phases[:, None])
    return interferer.mean(axis=1)


# end-point and best-fit inl

def test_endpoint_inl_of_parabola():
    value, at = inl(X, bowed(0.01))
    assert value == pytest.approx(0.01, rel=1e-9)
    assert at == pytest.approx(0.0, abs=1e-12)


def test_best_fit_inl_of_parabola():
    value, at = inl(X, bowed(0.01), line="best_fit")
    assert value == pytest.approx(best_fit_height(0.01), rel=1e-9)
    assert value == pytest.approx(2 * 0.01 / 3, rel=0.01)
    assert abs(at) == pytest.approx(1.0)


@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
def test_inl_doubles_with_bow(line):
    single = inl(X, bowed(0.01), line=line).value
    double = inl(X, bowed(0.02), line=line).value
    assert double == pytest.approx(2 * single, rel=1e-9)


@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
def test_inl_finds_bow_of_either_sign(line):
    positive = inl(X, bowed(0.01), line=line)
    negative = inl(X, bowed(-0.01), line=line)
    assert negative.value == pytest.approx(positive.value, rel=1e-9)
    assert abs(negative.at) == pytest.approx(abs(positive.at), abs=1e-12)


@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
@pytest.mark.parametrize("step", [4e-3, -4e-3])
def test_inl_locates_single_step(line, step):
    outputs = 2.0 * X + 0.3
    outputs[130] += step
    value, at = inl(X, outputs, line=line)
    assert at == pytest.approx(X[130])
    assert value == pytest.approx(abs(step), rel=0.02)


@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
@pytest.mark.parametrize("larger, smaller", [(50, 150), (150, 50)])
def test_inl_picks_larger_step_in_either_order(line, larger, smaller):
    outputs = 2.0 * X + 0.3
    outputs[larger] -= 3e-3
    outputs[smaller] += 2e-3
    value, at = inl(X, outputs, line=line)
    assert at == pytest.approx(X[larger])
    assert value == pytest.approx(3e-3, rel=0.02)


def test_inl_sorts_by_input():
    order = np.random.default_rng(7).permutation(POINTS)
    assert inl(X[order], bowed(0.01)[order]) == inl(X, bowed(0.01))
    assert inl(X[order], bowed(0.01)[order], line="best_fit").value == pytest.approx(
        inl(X, bowed(0.01), line="best_fit").value, rel=1e-9)


# ideal sinc and sampled nmrr

def test_sinc_rejection_at_band_edges():
    for frequency in (49.75, 50.25):
        x = math.pi * frequency * T1
        assert sinc_rejection_db(frequency, T1) == pytest.approx(-20 * math.log10(abs(math.sin(x) / x)), abs=1e-9)
        assert sinc_rejection_db(frequency, T1) == pytest.approx(46.0, abs=0.1)
    assert sinc_rejection_db(0.0, T1) == 0.0


@pytest.mark.parametrize("frequency", [49.75, 50.25])
def test_sampled_sine_matches_sinc(frequency):
    phases = np.linspace(0.0, 2 * np.pi, 64, endpoint=False)
    value, at = nmrr_db(INTERFERER, sampled_errors(frequency, phases), phases)
    assert value == pytest.approx(sinc_rejection_db(frequency, T1), abs=0.02)
    assert value == pytest.approx(46.0, abs=0.1)
    assert at in phases


@pytest.mark.parametrize("frequencies", [(49.75, 50.25), (50.25, 49.75)])
def test_nmrr_worst_over_band_in_either_order(frequencies):
    phases = np.linspace(0.0, 2 * np.pi, 64, endpoint=False)
    errors = np.concatenate([sampled_errors(frequency, phases) for frequency in frequencies])
    labels = [(frequency, phase) for frequency in frequencies for phase in phases]
    value, (frequency, phase) = nmrr_db(INTERFERER, errors, labels)
    assert frequency == 49.75
    assert value == pytest.approx(sinc_rejection_db(49.75, T1), abs=0.02)


def test_nmrr_drops_6_db_for_double_error():
    errors = np.array([1e-5, -4e-5, 2e-5])
    assert nmrr_db(INTERFERER, 2 * errors).value == pytest.approx(
        nmrr_db(INTERFERER, errors).value - 20 * math.log10(2), abs=1e-9)
    assert 20 * math.log10(2) == pytest.approx(6.02, abs=0.005)


# worst pick

@pytest.mark.parametrize("values, index", [([1.0, -3.0], 1), ([-3.0, 1.0], 0), ([2.0, 5.0, -4.0], 1), ([-4.0, 5.0, 2.0], 1)])
def test_worst_picks_largest_magnitude(values, index):
    assert worst(values) == (abs(values[index]), index)
    labels = [f"point {number}" for number in range(len(values))]
    assert worst(values, labels) == (abs(values[index]), labels[index])


@pytest.mark.parametrize("errors, label", [([2e-5, -5e-5], "b"), ([-5e-5, 2e-5], "a")])
def test_nmrr_picks_largest_error_in_either_order(errors, label):
    value, at = nmrr_db(INTERFERER, errors, ["a", "b"])
    assert at == label
    assert value == pytest.approx(20 * math.log10(INTERFERER / 5e-5))


# missing or garbled input

GARBLED = [None, [], [1.0], [1.0, 2.0], [0.0, math.nan, 2.0], [0.0, math.inf, 2.0], ["0", "1", "2"], [0.0, "1", 2.0],
           [0.0, None, 2.0], "0.0 1.0 2.0", [[0.0, 1.0, 2.0]], [True, False, True], 3.0]


@pytest.mark.parametrize("garbled", GARBLED)
@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
def test_inl_rejects_garbled_outputs(garbled, line):
    with pytest.raises(ValueError):
        inl([0.0, 1.0, 2.0], garbled, line=line)
    with pytest.raises(ValueError):
        inl(garbled, [0.0, 1.0, 2.0], line=line)


@pytest.mark.parametrize("inputs, outputs", [([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0]), ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.1, 2.0]),
                                              ([2.0, 2.0, 2.0], [0.0, 1.0, 2.0]), ([0.0, 1.0], [0.0, 1.1])])
@pytest.mark.parametrize("line", ["endpoints", "best_fit"])
def test_inl_rejects_short_mismatched_or_repeated_inputs(inputs, outputs, line):
    with pytest.raises(ValueError):
        inl(inputs, outputs, line=line)


@pytest.mark.parametrize("line", [None, "", "endpoint", "best fit", 1])
def test_inl_rejects_unknown_line(line):
    with pytest.raises(ValueError):
        inl(X, bowed(0.01), line=line)


@pytest.mark.parametrize("garbled", [None, [], [math.nan], [math.inf], ["1e-5"], "1e-5", [[1e-5]], [1e-5, None]])
def test_nmrr_and_worst_reject_garbled_errors(garbled):
    with pytest.raises(ValueError):
        nmrr_db(INTERFERER, garbled)
    with pytest.raises(ValueError):
        worst(garbled)


@pytest.mark.parametrize("amplitude", [None, 0.0, -0.01, math.nan, math.inf, "0.01", [0.01], True])
def test_nmrr_rejects_garbled_amplitude(amplitude):
    with pytest.raises(ValueError):
        nmrr_db(amplitude, [1e-5])


def test_nmrr_rejects_zero_errors_and_mismatched_labels():
    with pytest.raises(ValueError):
        nmrr_db(INTERFERER, [0.0, 0.0])
    with pytest.raises(ValueError):
        nmrr_db(INTERFERER, [1e-5, 2e-5], ["a"])
    with pytest.raises(ValueError):
        worst([1e-5, 2e-5], "ab")


@pytest.mark.parametrize("frequency, integration", [(None, T1), (50.25, None), ("50.25", T1), (50.25, "0.02"), (math.nan, T1),
                                                    (math.inf, T1), (50.25, math.nan), (-50.25, T1), (50.25, 0.0),
                                                    (50.25, -T1), ([50.25], T1)])
def test_sinc_rejects_garbled_input(frequency, integration):
    with pytest.raises(ValueError):
        sinc_rejection_db(frequency, integration)


# worst phase from two quadrature responses

@pytest.mark.parametrize("peak_phase", [0.3, 2.0, 4.1, 5.9])
def test_worst_phase_of_a_known_phase_response(peak_phase):
    amplitude = 3e-6

    def error(phase):
        return amplitude * math.cos(phase - peak_phase)

    worst = worst_phase(error(0.0), error(math.pi / 2))
    assert worst.value == pytest.approx(amplitude, rel=1e-12)
    assert worst.at == pytest.approx(peak_phase, abs=1e-12)
    grid = np.arange(8) * math.pi / 4
    assert max(abs(error(phase)) for phase in grid) <= worst.value


def test_worst_phase_beats_eight_phases_at_55_hz():
    # the sampled sinc at 55 Hz peaks between the eight phases, 0.43 dB above the best of them
    grid = np.arange(8) * 2 * np.pi / 8
    eight = nmrr_db(INTERFERER, sampled_errors(55.0, grid)).value
    quarter = sampled_errors(55.0, np.array([0.0, np.pi / 2]))
    exact = nmrr_db(INTERFERER, [worst_phase(*quarter).value]).value
    assert exact == pytest.approx(sinc_rejection_db(55.0, T1), abs=0.01)
    assert eight - exact == pytest.approx(0.43, abs=0.02)


@pytest.mark.parametrize("pair", [(None, 1e-6), (1e-6, float("nan")), ("1e-6", 1e-6)])
def test_worst_phase_of_a_garbled_response_fails(pair):
    with pytest.raises(ValueError):
        worst_phase(*pair)
