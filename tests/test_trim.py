import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.trim import (PhaseFigures, best_code, phase_figures, read_phases, state_errors,  # noqa: E402
                             trim_distance)

BASE_DEG = 151.4


def phases(extra=None, base=BASE_DEG):
    """16 states lagging base by 22.5 degrees a state, plus extra[state] degrees more lag."""
    extra = extra or {}
    return [base - 22.5 * state - extra.get(state, 0.0) for state in range(16)]


def record(code, state, degrees, magnitude=7.8):
    parts = []
    for angle in degrees:
        gain = magnitude * cmath.exp(1j * math.radians(angle))
        parts += [f"{gain.real:.6g}", f"{gain.imag:.6g}"]
    return f"trim_gain {code} {state} " + " ".join(parts)


def records(codes=range(16), skip=()):
    lines = []
    for code in codes:
        for state, phase in enumerate(phases({3: 0.1 * code})):
            if (code, state) not in skip:
                lines.append(record(code, state, [phase + 10, phase, phase - 10]))
    return "\n".join(lines)


# ONE CODE

def test_exact_rotator_gives_zero():
    figures = phase_figures([[phase] * 3 for phase in phases()])
    assert figures == pytest.approx(PhaseFigures(0.0, 0.0, 0.0), abs=1e-9)


def test_known_rms_and_sign():
    # state 5 lags 0.8 degrees too much, state 12 leads by 0.4
    errors = state_errors(phases({5: 0.8, 12: -0.4}))
    assert errors[5] == pytest.approx(0.8, abs=1e-9)
    assert errors[12] == pytest.approx(-0.4, abs=1e-9)
    figures = phase_figures([[phase] * 3 for phase in phases({5: 0.8, 12: -0.4})])
    assert figures.phase_rms == pytest.approx(math.sqrt((0.64 + 0.16) / 16), abs=1e-9)
    assert figures.phase_worst == pytest.approx(0.8, abs=1e-9)


def test_error_is_relative_to_state_zero():
    # state 0 lagging 0.3 more shifts every other state's error by -0.3
    errors = state_errors(phases({0: 0.3}))
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert all(error == pytest.approx(-0.3, abs=1e-9) for error in errors[1:])


def test_errors_wrap_across_half_a_turn():
    errors = state_errors([phase + 360.0 * (state % 3) for state, phase in enumerate(phases({9: 0.2}))])
    assert errors[9] == pytest.approx(0.2, abs=1e-9)
    assert max(abs(error) for index, error in enumerate(errors) if index != 9) < 1e-9


@pytest.mark.parametrize("low, high", [(0.9, 0.3), (0.3, 0.9)])
def test_band_takes_the_worse_edge(low, high):
    states = [[lo, mid, hi] for lo, mid, hi in zip(phases({7: low}), phases(), phases({7: high}))]
    figures = phase_figures(states)
    assert figures.phase_rms == pytest.approx(0.0, abs=1e-9)
    assert figures.band_rms == pytest.approx(0.9 / 4, abs=1e-9)


def test_wrong_state_count_fails():
    with pytest.raises(ValueError, match="states"):
        state_errors(phases()[:15])


# SEARCH

@pytest.mark.parametrize("order", [(3, 11), (11, 3)])
def test_best_code_by_largest_ratio_in_either_order(order):
    # code 3: rms 0.3 of 0.5 and band 0.5 of 1.0, largest ratio 0.6
    # code 11: rms 0.1 of 0.5 and band 0.7 of 1.0, largest ratio 0.7
    values = {3: PhaseFigures(0.3, 0.4, 0.5), 11: PhaseFigures(0.1, 0.2, 0.7)}
    figures = {code: values[code] for code in order}
    assert best_code(figures) == 3


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_worst_state_can_decide(order):
    values = {5: PhaseFigures(0.2, 0.9, 0.3), 6: PhaseFigures(0.25, 0.5, 0.45)}
    assert best_code({code: values[code] for code in order}) == 6


def test_tie_goes_to_the_lower_code():
    figure = PhaseFigures(0.1, 0.2, 0.3)
    assert best_code({9: figure, 4: figure}) == 4


def test_no_codes_fails():
    with pytest.raises(ValueError):
        best_code({})


@pytest.mark.parametrize("code, parameter, distance", [(5, "8", 3), (11, "8", 3), (8, "8", 0), (4, "4.0", 0)])
def test_distance_is_absolute(code, parameter, distance):
    assert trim_distance(code, parameter) == distance


@pytest.mark.parametrize("parameter", [None, "", "7.5", "16", "-1", "eight"])
def test_bad_trim_parameter_fails(parameter):
    with pytest.raises(ValueError):
        trim_distance(8, parameter)


# READING

def test_records_read_back_to_their_phases():
    read = read_phases("ngspice banner\n" + records() + "\nNote: done\n")
    assert sorted(read) == list(range(16))
    assert read[4][3][1] == pytest.approx(BASE_DEG - 67.5 - 0.4, abs=1e-4)
    figures = phase_figures(read[4])
    assert figures.phase_worst == pytest.approx(0.4, abs=1e-4)


def test_search_over_read_records():
    # code c puts 0.1 c degrees of extra lag on state 3, so code 0 is best
    read = read_phases(records())
    figures = {code: phase_figures(read[code]) for code in read}
    assert best_code(figures) == 0
    assert figures[15].phase_worst == pytest.approx(1.5, abs=1e-4)


def test_missing_state_fails():
    with pytest.raises(ValueError, match="code 6 has no gain for states \\[9\\]"):
        read_phases(records(skip={(6, 9)}))


def test_missing_code_fails():
    with pytest.raises(ValueError, match="code 15"):
        read_phases(records(codes=range(15)))


def test_empty_output_fails():
    with pytest.raises(ValueError):
        read_phases("Error: no simulations run\n")


@pytest.mark.parametrize("line", [
    "trim_gain 3 4 1.0 0.5 1.0 0.5 1.0",
    "trim_gain 3 4 1.0 0.5 1.0 0.5 1.0 0.5 2.0",
    "trim_gain 3 4 1.0 0.5 1.0 x 1.0 0.5",
    "trim_gain 3 four 1.0 0.5 1.0 0.5 1.0 0.5",
    "trim_gain 3 4 1.0 0.5 nan 0.5 1.0 0.5",
    "trim_gain 3 4 0 0 1.0 0.5 1.0 0.5",
    "trim_gain 16 4 1.0 0.5 1.0 0.5 1.0 0.5",
    "trim_gain 3 16 1.0 0.5 1.0 0.5 1.0 0.5",
])
def test_garbled_record_fails(line):
    with pytest.raises(ValueError):
        read_phases(records() + "\n" + line)


def test_repeated_record_fails():
    with pytest.raises(ValueError, match="twice"):
        read_phases(records() + "\n" + record(2, 2, [0.0, 0.0, 0.0]))
