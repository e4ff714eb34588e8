import cmath
import math

import numpy as np
import pytest

from reechogain.sinefit import fit_sine, phasor

FREQUENCY = 5e6


def sine(time, amplitude, phase_deg, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + math.radians(phase_deg))


def uneven_grid(span, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.05, 1.0, count - 1) ** 3
    return np.concatenate([[0.0], np.cumsum(steps)]) * span / steps.sum() + 0.3e-6


# KNOWN ANSWERS

@pytest.mark.parametrize("phase_deg", [40.0, -40.0, 175.0])
def test_amplitude_and_phase(phase_deg):
    time = np.linspace(0, 1e-6, 400)
    fit = fit_sine(time, sine(time, 0.37, phase_deg), FREQUENCY)

    assert fit.amplitude == pytest.approx(0.37, rel=1e-3)
    assert fit.phase_deg == pytest.approx(phase_deg, abs=0.05)


def test_negative_phase_is_not_mirrored():
    time = np.linspace(0, 1e-6, 400)
    fit = fit_sine(time, sine(time, 0.37, -40.0), FREQUENCY)

    assert abs(fit.phase_deg - 40.0) > 70


def test_uneven_grid_with_offset():
    time = uneven_grid(0.9e-6, 300)
    assert np.ptp(np.diff(time)) > 20 * np.diff(time).min()

    fit = fit_sine(time, sine(time, 0.021, -123.4, offset=0.6), FREQUENCY)

    assert fit.amplitude == pytest.approx(0.021, rel=1e-3)
    assert fit.phase_deg == pytest.approx(-123.4, abs=0.05)
    assert fit.offset == pytest.approx(0.6, abs=1e-6)
    assert fit.residual < 1e-9


def test_uneven_grid_is_weighted_by_time():
    # An unweighted fit is 5 % high here, because the dense steps over the first
    # quarter period see only one phase of the second harmonic.
    time = np.concatenate([np.linspace(0, 50e-9, 400, endpoint=False), np.linspace(50e-9, 800e-9, 80)])
    values = sine(time, 0.37, 40.0) + 0.02 * np.cos(2 * np.pi * 2 * FREQUENCY * time)

    fit = fit_sine(time, values, FREQUENCY)

    assert fit.amplitude == pytest.approx(0.37, rel=1e-3)
    assert fit.phase_deg == pytest.approx(40.0, abs=0.1)


def test_phasor():
    time = np.linspace(0, 1e-6, 400)
    value = phasor(time, sine(time, 0.37, 40.0), FREQUENCY)

    assert abs(value - cmath.rect(0.37, math.radians(40.0))) < 1e-5


# BAD INPUT

def good_pair():
    time = np.linspace(0, 1e-6, 400)
    return time, sine(time, 0.37, 40.0)


@pytest.mark.parametrize("time, values", [
    (None, np.ones(10)),
    (np.linspace(0, 1e-6, 10), None),
    ([], []),
    (np.linspace(0, 1e-6, 400), np.ones(399)),
    (np.ones((20, 20)), np.ones((20, 20))),
], ids=["no time", "no values", "empty", "mismatched", "two-dimensional"])
def test_missing_or_mismatched(time, values):
    with pytest.raises(ValueError):
        fit_sine(time, values, FREQUENCY)


@pytest.mark.parametrize("column, value", [(0, np.nan), (0, np.inf), (1, np.nan), (1, -np.inf)])
def test_not_finite(column, value):
    data = list(good_pair())
    data[column] = data[column].copy()
    data[column][123] = value

    with pytest.raises(ValueError, match="NaN or inf"):
        fit_sine(*data, FREQUENCY)


@pytest.mark.parametrize("row", [0, 200, 398])
def test_time_not_increasing(row):
    time, values = good_pair()
    time[row + 1] = time[row]

    with pytest.raises(ValueError, match="increasing"):
        fit_sine(time, values, FREQUENCY)


def test_time_reversed():
    time, values = good_pair()

    with pytest.raises(ValueError, match="increasing"):
        fit_sine(time[::-1], values, FREQUENCY)


def test_window_under_two_periods():
    time = np.linspace(0, 390e-9, 400)

    with pytest.raises(ValueError, match="periods"):
        fit_sine(time, sine(time, 0.37, 40.0), FREQUENCY)


def test_two_periods_are_enough():
    time = np.linspace(0, 401e-9, 17)

    assert fit_sine(time, sine(time, 0.37, 40.0), FREQUENCY).amplitude == pytest.approx(0.37, rel=1e-3)


def test_too_few_samples():
    time = np.linspace(0, 1e-6, 39)

    with pytest.raises(ValueError, match="per period"):
        fit_sine(time, sine(time, 0.37, 40.0), FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -5e6, math.nan, math.inf])
def test_bad_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        fit_sine(*good_pair(), frequency)
