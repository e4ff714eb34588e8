from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .dwell import check_columns, read_columns
from .sinefit import fit_sine

FREQUENCY = 5e6
COLUMNS = ("time", "vin", "vout", "vcm", "code", "envelope")
HARMONICS = 5  # in the stepped sine that the glitch is taken against
REFERENCE_PERIODS = 3
GUARD = 10e-9
RESOLUTION = 1e-9  # between the starts of two sliding windows

# SETTLING BANDS
STEP_BAND = 1e-3  # of the output amplitude after the step
OVERLOAD_GAIN_BAND = 1e-2  # of the gain before the burst
OVERLOAD_PHASE_BAND = 1e-3  # of the phase before the burst


# RECORD

@dataclass(frozen=True)
class StepRecord:
    time: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    vcm: np.ndarray
    code: np.ndarray
    envelope: np.ndarray

    def __post_init__(self):
        check_columns(self, COLUMNS)


def read_step_record(path) -> StepRecord:
    columns = read_columns(path, COLUMNS)
    try:
        return StepRecord(**columns)
    except ValueError as error:
        raise ValueError(f"{Path(path)}: {error}") from None


# WINDOWS

def _window(record: StepRecord, first: float, last: float) -> slice:
    """The samples of [first, last] and the two that bracket it."""
    if first < record.time[0] or last > record.time[-1]:
        raise ValueError(f"window {first * 1e6:.3f}-{last * 1e6:.3f} us leaves the record "
                         f"({record.time[0] * 1e6:.3f}-{record.time[-1] * 1e6:.3f} us)")
    lower = max(int(np.searchsorted(record.time, first, side="right")) - 1, 0)
    upper = min(int(np.searchsorted(record.time, last, side="left")), record.time.size - 1)
    return slice(lower, upper + 1)


def window_gain(record: StepRecord, first: float, last: float, frequency: float = FREQUENCY) -> complex:
    """vout over vin at `frequency`, fitted over [first, last]."""
    window = _window(record, first, last)
    vin = fit_sine(record.time[window], record.vin[window], frequency, min_periods=0.99)
    vout = fit_sine(record.time[window], record.vout[window], frequency, min_periods=0.99)
    if vin.amplitude == 0:
        raise ValueError(f"no input at {first * 1e6:.3f}-{last * 1e6:.3f} us")
    return vout.phasor / vin.phasor


def settling_time(record: StepRecord, event: float, settled, frequency: float = FREQUENCY,
                  end: float | None = None, resolution: float = RESOLUTION) -> float:
    """Time from `event` to the start of the first one-period window after which every window that ends by
    `end` gives a gain that `settled` accepts."""
    period = 1 / frequency
    end = record.time[-1] if end is None else end
    count = int(math.floor((end - period - event) / resolution + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no whole period between {event * 1e6:.3f} us and {end * 1e6:.3f} us")
    starts = event + resolution * np.arange(count)
    inside = np.array([bool(settled(window_gain(record, start, start + period, frequency))) for start in starts])
    if not inside[-1]:
        raise ValueError(f"the gain is not back within its band by {end * 1e6:.3f} us")
    outside = np.flatnonzero(~inside)
    return 0.0 if outside.size == 0 else float(starts[outside[-1] + 1] - event)


# PERIODIC MODEL

def _basis(time, frequency: float, harmonics: int) -> np.ndarray:
    angle = 2 * math.pi * frequency * np.asarray(time)
    columns = [np.ones_like(angle)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    return np.column_stack(columns)


def fit_periodic(record: StepRecord, first: float, last: float, frequency: float = FREQUENCY,
                 harmonics: int = HARMONICS) -> np.ndarray:
    """Coefficients of offset and harmonics 1 to `harmonics` of vout over [first, last], time weighted."""
    window = _window(record, first, last)
    time, values = record.time[window], record.vout[window]
    steps = np.diff(time)
    weights = np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2
    root = np.sqrt(weights)
    basis = _basis(time, frequency, harmonics)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return solution


def evaluate_periodic(coefficients: np.ndarray, time, frequency: float = FREQUENCY) -> np.ndarray:
    harmonics = (coefficients.size - 1) // 2
    return _basis(time, frequency, harmonics) @ coefficients


# EVENTS

def code_change(record: StepRecord) -> tuple[float, int, int]:
    """Time at which the code crosses midway between its two levels, and the levels."""
    levels = np.rint(record.code).astype(int)
    changes = np.flatnonzero(np.diff(levels))
    if changes.size != 1:
        raise ValueError(f"expected one code change, found {changes.size}")
    index = int(changes[0])
    before, after = int(levels[index]), int(levels[index + 1])
    if min(before, after) < 1:
        raise ValueError(f"code steps from {before} to {after}, and a muted code has no gain")
    middle = (before + after) / 2
    first, second = record.code[index], record.code[index + 1]
    share = (middle - first) / (second - first)
    return float(record.time[index] + share * (record.time[index + 1] - record.time[index])), before, after


def burst_span(record: StepRecord) -> tuple[float, float]:
    """Start and end of the single burst in the input envelope, each where it crosses midway."""
    low, high = record.envelope[0], float(np.max(record.envelope))
    if high < 2 * low:
        raise ValueError("the envelope holds no burst")
    middle = (low + high) / 2
    above = record.envelope > middle
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if edges.size != 2:
        raise ValueError(f"expected one burst, found {edges.size} envelope edges")

    def crossing(index):
        first, second = record.envelope[index], record.envelope[index + 1]
        share = (middle - first) / (second - first)
        return float(record.time[index] + share * (record.time[index + 1] - record.time[index]))

    return crossing(int(edges[0])), crossing(int(edges[1]))


# CODE STEP

@dataclass(frozen=True)
class CodeStep:
    before: int
    after: int
    change: float  # s
    gain_before: complex
    gain_after: complex
    settle: float  # s
    glitch: float  # V, peak deviation from the stepped sine


def measure_code_step(record: StepRecord, frequency: float = FREQUENCY, band: float = STEP_BAND) -> CodeStep:
    """Static gains either side of the single code change, the glitch, and the settling time.

    The output is compared with the stepped periodic waveform of the two static fits, switched at the code
    change. The step has settled once the difference stays within `band` of the output amplitude after it.
    The static fit after the change takes the last periods of the record, so the record must have settled
    before they begin."""
    period = 1 / frequency
    change, before, after = code_change(record)
    before_window = (change - GUARD - REFERENCE_PERIODS * period, change - GUARD)
    after_window = (record.time[-1] - REFERENCE_PERIODS * period, record.time[-1])
    if after_window[0] < change + GUARD:
        raise ValueError(f"the record ends {(record.time[-1] - change) * 1e9:.0f} ns after the code change, "
                         "too soon for a static fit after it")

    gain_before = window_gain(record, *before_window, frequency)
    gain_after = window_gain(record, *after_window, frequency)

    # stepped sine from the two static fits
    span = _window(record, before_window[0], record.time[-1])
    time = record.time[span]
    fit_before = fit_periodic(record, *before_window, frequency)
    fit_after = fit_periodic(record, *after_window, frequency)
    ideal = np.where(time < change, evaluate_periodic(fit_before, time, frequency),
                     evaluate_periodic(fit_after, time, frequency))
    deviation = np.abs(record.vout[span] - ideal)
    glitch = float(np.max(deviation))

    # settling to the waveform after the step
    amplitude = math.hypot(fit_after[1], fit_after[2])
    if amplitude == 0:
        raise ValueError("no output after the code change")
    outside = np.flatnonzero((time >= change) & (deviation > band * amplitude))
    if outside.size == 0:
        settle = 0.0
    else:
        last = int(outside[-1])
        if last + 1 >= time.size or time[last + 1] > after_window[0]:
            raise ValueError(f"the output leaves its band at {time[last] * 1e6:.3f} us, inside the static fit")
        settle = float(time[last + 1] - change)
    return CodeStep(before, after, change, gain_before, gain_after, settle, glitch)


def tone_vector_error_pct(steps: list[CodeStep], top_code: int = 8) -> tuple[float, int]:
    """Worst static tone gain of the steps against code/top_code of the top code's, in percent, and its code.

    Either side of every step counts, so the figure is the channel bench's vector error without the ramp."""
    gains: dict[int, list[complex]] = {}
    for step in steps:
        gains.setdefault(step.before, []).append(step.gain_before)
        gains.setdefault(step.after, []).append(step.gain_after)
    if top_code not in gains:
        raise ValueError(f"no step reaches code {top_code}")
    if len(gains) < 2:
        raise ValueError(f"every step is at code {top_code}")
    top = np.mean(gains[top_code])

    worst = None
    for code, values in sorted(gains.items()):
        if code == top_code:
            continue
        share = code / top_code
        for gain in values:
            error = 100 * abs(gain / top - share) / share
            if worst is None or error > worst[0]:
                worst = (float(error), code)
    return worst


# OVERLOAD

@dataclass(frozen=True)
class Overload:
    start: float  # s
    end: float  # s
    gain_before: complex
    recovery: float  # s after the burst's end
    common_mode: float  # V, output common mode before the burst
    excursion: float  # V, largest common-mode deviation from it, either sign


def measure_overload(record: StepRecord, frequency: float = FREQUENCY, gain_band: float = OVERLOAD_GAIN_BAND,
                     phase_band: float = OVERLOAD_PHASE_BAND) -> Overload:
    """Recovery after the single input burst, to the gain and phase before it, and the output common mode's
    largest excursion from the burst on."""
    period = 1 / frequency
    start, end = burst_span(record)
    reference = (start - GUARD - REFERENCE_PERIODS * period, start - GUARD)
    gain_before = window_gain(record, *reference, frequency)
    phase_before = np.angle(gain_before)
    if phase_before == 0:
        raise ValueError("the phase before the burst is zero, so a band relative to it is empty")

    def recovered(gain):
        phase_error = abs(np.angle(gain / gain_before))
        return abs(abs(gain) / abs(gain_before) - 1) <= gain_band and phase_error <= phase_band * abs(phase_before)

    recovery = settling_time(record, end, recovered, frequency)

    window = _window(record, *reference)
    time, vcm = record.time[window], record.vcm[window]
    common_mode = float(np.sum((vcm[1:] + vcm[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))
    after = record.time >= start
    deviation = record.vcm[after] - common_mode
    excursion = float(deviation[np.argmax(np.abs(deviation))])
    return Overload(start, end, gain_before, recovery, common_mode, excursion)
