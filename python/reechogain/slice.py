from __future__ import annotations

import math
from typing import NamedTuple

from .dwell import TOP_CODE, Dwell, ramp_dwells

STATE_STEP_DEG = 22.5
STATES = 16


class StateError(NamedTuple):
    value: float  # deg, signed
    channel: int
    code: int


def wrap_deg(angle: float) -> float:
    """The angle moved into [-180, 180)."""
    return angle - 360.0 * math.floor((angle + 180.0) / 360.0)


def state_phase_errors(dwells: list[list[Dwell]], states: list[int]) -> list[StateError]:
    """Every ramp dwell's phase error against its channel's state, taken against channel 0 at the same code.

    A channel at state s lags channel 0 by 22.5 (s - s0) degrees when the rotators are exact."""
    if len(dwells) != len(states):
        raise ValueError(f"{len(dwells)} channel records for {len(states)} states")
    if len(states) < 2:
        raise ValueError("a phase against channel 0 needs at least two channels")
    for state in states:
        if not (isinstance(state, int) and 0 <= state < STATES):
            raise ValueError(f"state {state!r} is not one of 0 to {STATES - 1}")

    ramps = [ramp_dwells(channel) for channel in dwells]
    errors = []
    for code in range(1, TOP_CODE + 1):
        reference = ramps[0][code - 1].phase_deg
        for channel in range(1, len(ramps)):
            phase = ramps[channel][code - 1].phase_deg
            if not math.isfinite(phase):
                raise ValueError(f"channel {channel} code {code} has no finite phase")
            expected = STATE_STEP_DEG * (states[channel] - states[0])
            errors.append(StateError(wrap_deg(reference - phase - expected), channel, code))
    return errors


def worst_state_error(dwells: list[list[Dwell]], states: list[int]) -> StateError:
    return max(state_phase_errors(dwells, states), key=lambda error: abs(error.value))
