from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .dwell import read_columns
from .sinefit import fit_sine

FREQUENCY = 5e6
COLUMNS = ("time", "vin", "vout", "vcm", "code", "envelope")
HARMONICS = 5  # in the stepped sine that the glitch is taken against
REFERENCE_PERIODS = 3
GUARD = 10e-9
RESOLUTION = 1e-9  # between the starts of two sliding windows

# SETTLING BANDS
STEP_GAIN_BAND = 1e-3
STEP_PHASE_BAND_DEG = 0.036  # 0.01 % of a period
OVERLOAD_GAIN_BAND = 1e-2
OVERLOAD_PHASE_BAND_DEG = 0.36  # 0.1 % of a period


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
        for name in COLUMNS:
            column = np.asarray(getattr(self, name), dtype=float)
            if column.ndim != 1:
                raise ValueError(f"column {name}: expected 1-D data, got shape {column.shape}")
            if not np.all(np.isfinite(column)):
                raise ValueError(f"column {name} holds NaN or inf")
            object.__setattr__(self, name, column)

        sizes = {getattr(self, name).size for name in COLUMNS}
        if len(sizes) != 1:
            raise ValueError(f"columns differ in length: {sorted(sizes)}")
        if self.time.size < 2:
            raise ValueError(f"short record: {self.time.size} rows")
        steps = np.diff(self.time)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise ValueError(f"time does not increase at row {row} ({self.time[row]:.6e} s)")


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


def settling_time(record: StepRecord, event: float, reference: complex, gain_band: float, phase_band_deg: float,
                  frequency: float = FREQUENCY, end: float | None = None, resolution: float = RESOLUTION) -> float:
    """Time from `event` to the start of the first one-period window after which every window that ends by
    `end` has its gain within gain_band of `reference` and its phase within phase_band_deg."""
    period = 1 / frequency
    end = record.time[-1] if end is None else end
    count = int(math.floor((end - period - event) / resolution + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no whole period between {event * 1e6:.3f} us and {end * 1e6:.3f} us")
    starts = event + resolution * np.arange(count)
    ratios = np.array([window_gain(record, start, start + period, frequency) for start in starts]) / reference
    inside = (np.abs(np.abs(ratios) - 1) <= gain_band) & (np.abs(np.degrees(np.angle(ratios))) <= phase_band_deg)
    if not inside[-1]:
        raise ValueError(f"gain and phase are not back within the band by {end * 1e6:.3f} us")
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

    @property
    def step_error_db(self) -> float:
        """Settled gain step against 20log10(after/before)."""
        return abs(20 * math.log10(abs(self.gain_after) / abs(self.gain_before))
                   - 20 * math.log10(self.after / self.before))


def measure_code_step(record: StepRecord, frequency: float = FREQUENCY, gain_band: float = STEP_GAIN_BAND,
                      phase_band_deg: float = STEP_PHASE_BAND_DEG) -> CodeStep:
    """Static gains either side of the single code change, the settling time to them and the glitch.

    The static gain after the change is fitted over the last periods of the record, so the record must have
    settled before they begin."""
    period = 1 / frequency
    change, before, after = code_change(record)
    before_window = (change - GUARD - REFERENCE_PERIODS * period, change - GUARD)
    after_window = (record.time[-1] - REFERENCE_PERIODS * period, record.time[-1])
    if after_window[0] < change + GUARD:
        raise ValueError(f"the record ends {(record.time[-1] - change) * 1e9:.0f} ns after the code change, "
                         "too soon for a static fit after it")

    gain_before = window_gain(record, *before_window, frequency)
    gain_after = window_gain(record, *after_window, frequency)
    settle = settling_time(record, change, gain_after, gain_band, phase_band_deg, frequency)
    if change + settle > after_window[0]:
        raise ValueError(f"the code step settles {settle * 1e9:.0f} ns after the change, inside the static fit")

    # stepped sine from the two static fits, switched at the code change
    span = _window(record, before_window[0], record.time[-1])
    time = record.time[span]
    ideal = np.where(time < change,
                     evaluate_periodic(fit_periodic(record, *before_window, frequency), time, frequency),
                     evaluate_periodic(fit_periodic(record, *after_window, frequency), time, frequency))
    glitch = float(np.max(np.abs(record.vout[span] - ideal)))
    return CodeStep(before, after, change, gain_before, gain_after, settle, glitch)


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
                     phase_band_deg: float = OVERLOAD_PHASE_BAND_DEG) -> Overload:
    period = 1 / frequency
    start, end = burst_span(record)
    reference = (start - GUARD - REFERENCE_PERIODS * period, start - GUARD)
    gain_before = window_gain(record, *reference, frequency)
    recovery = settling_time(record, end, gain_before, gain_band, phase_band_deg, frequency)

    window = _window(record, *reference)
    time, vcm = record.time[window], record.vcm[window]
    common_mode = float(np.sum((vcm[1:] + vcm[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))
    after = record.time >= start
    deviation = record.vcm[after] - common_mode
    excursion = float(deviation[np.argmax(np.abs(deviation))])
    return Overload(start, end, gain_before, recovery, common_mode, excursion)
