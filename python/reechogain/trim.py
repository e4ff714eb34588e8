from __future__ import annotations

import cmath
import math
from typing import NamedTuple

from .slice import STATE_STEP_DEG, STATES, wrap_deg

CODES = 16
FREQUENCIES = 3  # 4.5, 5 and 5.5 MHz, in that order
RECORD = "trim_gain"

# limits of slice_phase_rms, slice_phase_worst and slice_band_rms, deg
PHASE_RMS_LIMIT = 0.5
PHASE_WORST_LIMIT = 1.0
BAND_RMS_LIMIT = 1.0


class PhaseFigures(NamedTuple):
    phase_rms: float  # deg at 5 MHz
    phase_worst: float  # deg at 5 MHz
    band_rms: float  # deg, the worse of 4.5 and 5.5 MHz

    @property
    def ratio(self) -> float:
        """The largest of the three figures over its limit."""
        return max(self.phase_rms / PHASE_RMS_LIMIT, self.phase_worst / PHASE_WORST_LIMIT,
                   self.band_rms / BAND_RMS_LIMIT)


# READING THE DECK'S RECORDS

def read_phases(text: str) -> dict[int, list[list[float]]]:
    """Phases in degrees from lines 'trim_gain CODE STATE RE IM RE IM RE IM' (4.5, 5 and 5.5 MHz), as
    phases[code][state][frequency].

    The deck gives each gain as its real and imaginary parts, because its echo keeps six digits, which
    leaves a phase near 150 degrees to the nearest millidegree. Every code from 0 to 15 must hold every
    state once, with finite, nonzero gains."""
    phases: dict[int, dict[int, list[float]]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != RECORD:
            continue
        if len(fields) != 3 + 2 * FREQUENCIES:
            raise ValueError(f"line {number}: expected code, state and {FREQUENCIES} gains: {line.strip()!r}")
        try:
            code, state = int(fields[1]), int(fields[2])
            parts = [float(field) for field in fields[3:]]
        except ValueError:
            raise ValueError(f"line {number}: unreadable record {line.strip()!r}") from None
        if not 0 <= code < CODES or not 0 <= state < STATES:
            raise ValueError(f"line {number}: code {code} or state {state} out of range")
        gains = [complex(real, imaginary) for real, imaginary in zip(parts[0::2], parts[1::2])]
        if not all(math.isfinite(gain.real) and math.isfinite(gain.imag) and gain != 0 for gain in gains):
            raise ValueError(f"line {number}: gain not finite or zero in {line.strip()!r}")
        if state in phases.setdefault(code, {}):
            raise ValueError(f"line {number}: code {code} state {state} given twice")
        phases[code][state] = [math.degrees(cmath.phase(gain)) for gain in gains]

    for code in range(CODES):
        missing = [state for state in range(STATES) if state not in phases.get(code, {})]
        if missing:
            raise ValueError(f"code {code} has no gain for states {missing}")
    return {code: [phases[code][state] for state in range(STATES)] for code in range(CODES)}


# FIGURES OF ONE CODE

def state_errors(phases: list[float]) -> list[float]:
    """Lag of each state against 22.5 k degrees, relative to state 0, from the 16 states' phases."""
    if len(phases) != STATES:
        raise ValueError(f"{len(phases)} phases for {STATES} states")
    lags = [-phase for phase in phases]
    return [wrap_deg(lag - lags[0] - STATE_STEP_DEG * state) for state, lag in enumerate(lags)]


def rms(values: list[float]) -> float:
    return math.sqrt(sum(value * value for value in values) / len(values))


def phase_figures(states: list[list[float]]) -> PhaseFigures:
    """slice_ac's three phase figures from states[state][frequency]."""
    per_frequency = [state_errors([state[index] for state in states]) for index in range(FREQUENCIES)]
    middle = per_frequency[1]
    return PhaseFigures(rms(middle), max(abs(error) for error in middle),
                        max(rms(per_frequency[0]), rms(per_frequency[2])))


# SEARCH

def best_code(figures: dict[int, PhaseFigures]) -> int:
    """The code with the smallest largest ratio to the limits. A tie goes to the lower code."""
    if not figures:
        raise ValueError("no codes to choose from")
    return min(sorted(figures), key=lambda code: figures[code].ratio)


def trim_distance(code: int, parameter: str | None) -> int:
    """Codes between the search's choice and the corner's trim parameter."""
    if parameter is None or not parameter.strip():
        raise ValueError("the corner sets no trim parameter")
    value = float(parameter)
    if not value.is_integer() or not 0 <= value < CODES:
        raise ValueError(f"trim parameter {parameter!r} is not a code from 0 to {CODES - 1}")
    return abs(code - int(value))
