import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.dwell import Dwell  # noqa: E402
from reechogain.slice import state_phase_errors, worst_state_error, wrap_deg  # noqa: E402

BASE_DEG = -17.3


def channel(state, extra=None):
    """A ramp of codes 1 to 8 whose phase lags BASE_DEG by 22.5 degrees a state, plus extra[code]."""
    extra = extra or {}
    dwells = [Dwell(0, 0.0, 0.3e-6)]
    for code in range(1, 9):
        phase = math.radians(BASE_DEG - 22.5 * state + extra.get(code, 0.0))
        start = 0.3e-6 + (code - 1) * 0.8e-6
        dwells.append(Dwell(code, start, start + 0.8e-6, vin=1.0 + 0j, vout=code / 8 * cmath.exp(1j * phase)))
    return dwells


def test_exact_rotators_give_zero_error():
    states = [0, 5, 10, 15]
    errors = state_phase_errors([channel(state) for state in states], states)
    assert len(errors) == 3 * 8
    assert max(abs(error.value) for error in errors) == pytest.approx(0.0, abs=1e-9)


def test_known_error_and_its_sign():
    # channel 2 lags 0.7 degrees more than its state at code 5
    states = [0, 5, 10, 15]
    records = [channel(0), channel(5), channel(10, {5: -0.7}), channel(15)]
    worst = worst_state_error(records, states)
    assert (worst.channel, worst.code) == (2, 5)
    assert worst.value == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.9), (-0.9, 0.4)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    states = [0, 3, 8]
    records = [channel(0), channel(3, {2: first}), channel(8, {6: second})]
    worst = worst_state_error(records, states)
    assert abs(worst.value) == pytest.approx(0.9, abs=1e-9)
    assert worst.value == pytest.approx(0.9, abs=1e-9)


def test_errors_wrap_across_half_a_turn():
    assert wrap_deg(359.0) == pytest.approx(-1.0)
    assert wrap_deg(-181.0) == pytest.approx(179.0)
    states = [0, 15]
    worst = worst_state_error([channel(0), channel(15, {1: 0.2})], states)
    assert worst.value == pytest.approx(-0.2, abs=1e-9)


def test_reference_channel_not_at_state_zero():
    states = [4, 9]
    worst = worst_state_error([channel(4), channel(9)], states)
    assert worst.value == pytest.approx(0.0, abs=1e-9)


def test_missing_code_fails():
    broken = [dwell for dwell in channel(5) if dwell.code != 6]
    with pytest.raises(ValueError, match="code 6"):
        state_phase_errors([channel(0), broken], [0, 5])


@pytest.mark.parametrize("states", [[0], [0, 16], [0, -1], [0, 2.5]])
def test_bad_states_fail(states):
    records = [channel(0) for _ in states]
    with pytest.raises(ValueError):
        state_phase_errors(records, states)


def test_count_mismatch_fails():
    with pytest.raises(ValueError, match="records"):
        state_phase_errors([channel(0), channel(1)], [0, 1, 2])


def test_unfitted_dwell_fails():
    records = [channel(0), channel(1)]
    records[1][3] = Dwell(3, records[1][3].start, records[1][3].end)
    with pytest.raises(ValueError, match="no fit"):
        state_phase_errors(records, [0, 1])
