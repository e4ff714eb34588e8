from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

MIN_PERIODS = 2.0
MIN_SAMPLES_PER_PERIOD = 8.0


@dataclass(frozen=True)
class SineFit:
    """Fit of y = offset + amplitude * cos(2 pi f t + phase) at a known frequency."""

    amplitude: float
    phase_deg: float
    offset: float
    residual: float  # RMS of the fit error, time weighted

    @property
    def phasor(self) -> complex:
        return self.amplitude * complex(math.cos(math.radians(self.phase_deg)),
                                        math.sin(math.radians(self.phase_deg)))


def _as_samples(name: str, data) -> np.ndarray:
    if data is None:
        raise ValueError(f"{name}: no data")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or inf")
    return array


def fit_sine(time, values, frequency: float, min_periods: float = MIN_PERIODS) -> SineFit:
    """Least-squares fit of offset + a cos + b sin at `frequency` on any time grid."""
    time = _as_samples("time", time)
    values = _as_samples("values", values)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples but values has {values.size}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive and finite, got {frequency}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")

    periods = (time[-1] - time[0]) * frequency
    if periods < min_periods:
        raise ValueError(f"window holds {periods:.2f} periods, at least {min_periods:g} are needed")
    if time.size < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"{time.size} samples over {periods:.2f} periods, "
                         f"at least {MIN_SAMPLES_PER_PERIOD:g} per period are needed")

    # Weight each sample by the time it stands for, so that the dense steps of an
    # adaptive transient do not dominate the fit.
    steps = np.diff(time)
    weights = np.empty_like(time)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    root = np.sqrt(weights / weights.sum())

    # weighted least squares
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    offset, cosine, sine = solution
    error = values - basis @ solution
    residual = float(np.sqrt(np.sum(root**2 * error**2)))

    # a cos(wt) + b sin(wt) = A cos(wt + phi) with A e^{j phi} = a - j b
    carrier = complex(cosine, -sine)
    return SineFit(amplitude=abs(carrier),
                   phase_deg=math.degrees(math.atan2(carrier.imag, carrier.real)),
                   offset=float(offset),
                   residual=residual)


def phasor(time, values, frequency: float) -> complex:
    """Complex amplitude A e^{j phi} of y = A cos(2 pi f t + phi)."""
    return fit_sine(time, values, frequency).phasor
