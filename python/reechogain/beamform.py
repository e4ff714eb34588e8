from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from .model import CELLS, FREQUENCY

SOUND_SPEED = 1540.0  # m/s, soft tissue
CHANNELS = 32
PITCH = SOUND_SPEED / FREQUENCY / 2  # half a wavelength
TARGET = (0.0, 20e-3)  # lateral, depth in m
ENVELOPE_SIGMA = 0.5e-6  # s, Gaussian echo envelope
RAMP_STEP = 0.25e-6  # s, five clocks of 20 MHz
RAMP_LEAD = 1.0e-6  # s, code 1 starts this long before the echo peak on axis

# MISMATCH
# Spreads of the mismatch rows on the extracted core, 30 fixed-seed samples at tt, CI run 0ade457.
GAIN_SIGMA_DB = 0.0225  # gain_mismatch, sigma at the top code
STEP_ERROR_WORST_DB = 0.104  # gain_step_error_mismatch, worst of 30 samples over codes 1 to 8
PHASE_SPREAD_WORST_DEG = 0.0112  # phase_spread_mismatch, worst of 30 samples
SAMPLES = 30
# The two worst-case figures are turned into a sigma by the median largest |x| of 30 normal draws
# (about 2.3 sigma). Every code is then given the spread of the worst one.
WORST_OF_SAMPLES = float(norm.ppf(0.5 * (1 + 0.5 ** (1 / SAMPLES))))


# ARRAY AND ECHO

@dataclass(frozen=True)
class Scene:
    positions: np.ndarray  # element x, m
    target: tuple[float, float] = TARGET
    envelope_sigma: float = ENVELOPE_SIGMA
    ramp_start: float | None = None  # s, code 1 begins; None puts it RAMP_LEAD before the echo peak
    ramp_step: float = RAMP_STEP
    frequency: float = FREQUENCY

    @property
    def arrivals(self) -> np.ndarray:
        """Echo peak at each element, for a plane wave sent at t = 0 straight down."""
        x, z = self.target
        return (z + np.hypot(self.positions - x, z)) / SOUND_SPEED

    @property
    def axial_time(self) -> float:
        return 2 * self.target[1] / SOUND_SPEED

    @property
    def ramp_begin(self) -> float:
        return self.axial_time - RAMP_LEAD if self.ramp_start is None else self.ramp_start

    def code(self, time) -> np.ndarray:
        """Ramp code at `time`: 1 until the ramp begins, then one more every step, up to 8."""
        steps = np.floor((np.asarray(time) - self.ramp_begin) / self.ramp_step)
        return np.clip(1 + steps, 1, CELLS).astype(int)

    def code_changes(self) -> np.ndarray:
        """Times at which the code rises to 2, 3, ... 8."""
        return self.ramp_begin + self.ramp_step * np.arange(1, CELLS)


def element_positions(channels: int = CHANNELS, pitch: float = PITCH) -> np.ndarray:
    return (np.arange(channels) - (channels - 1) / 2) * pitch


def check_gains(gains: np.ndarray, channels: int) -> np.ndarray:
    gains = np.asarray(gains)
    if gains.shape != (channels, CELLS + 1):
        raise ValueError(f"gains must be {channels} channels by codes 0 to {CELLS}, got shape {gains.shape}")
    if not np.all(np.isfinite(gains)):
        raise ValueError("gains hold NaN or inf")
    return gains.astype(complex)


# DELAY AND SUM

def focus_delays(scene: Scene, focus: tuple[float, float]) -> np.ndarray:
    """Extra receive time of each element for a point at `focus`, against the array centre."""
    x, z = focus
    return (z + np.hypot(scene.positions - x, z)) / SOUND_SPEED - 2 * z / SOUND_SPEED


def delay_and_sum(scene: Scene, gains, focus, time) -> np.ndarray:
    """Complex beamformer output at `time` (axial time), each channel read through its own VGA.

    Every channel sees the same ramp in absolute time, so after the focusing delays the elements
    change code at slightly different points of the echo.
    """
    gains = check_gains(gains, scene.positions.size)
    time = np.atleast_1d(np.asarray(time, dtype=float))
    channel_time = time[None, :] + focus_delays(scene, focus)[:, None]
    since_echo = channel_time - scene.arrivals[:, None]
    echo = np.exp(-0.5 * (since_echo / scene.envelope_sigma) ** 2) * np.exp(2j * math.pi * scene.frequency
                                                                         * since_echo)
    codes = scene.code(channel_time)
    vga = np.take_along_axis(gains, codes, axis=1)
    return np.sum(vga * echo, axis=0)


def main_lobe_error(scene: Scene, gains, reference, time) -> tuple[np.ndarray, np.ndarray]:
    """Gain (dB) and phase (deg) of the output at the target against the reference channels'."""
    output = delay_and_sum(scene, gains, scene.target, time)
    expected = delay_and_sum(scene, reference, scene.target, time)
    ratio = output / expected
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def lateral_profile(scene: Scene, gains, lateral, time) -> np.ndarray:
    """|output| at the target depth for each lateral focus, at one time or the peak over several."""
    depth = scene.target[1]
    profile = [np.max(np.abs(delay_and_sum(scene, gains, (x, depth), time))) for x in lateral]
    return np.array(profile)


def frozen_pattern(scene: Scene, gains, instant: float, lateral) -> np.ndarray:
    """Continuous-wave beam pattern at the target depth with every channel's gain held at the
    code that it applies to the target's echo at `instant`."""
    gains = check_gains(gains, scene.positions.size)
    aligned = focus_delays(scene, scene.target)
    codes = scene.code(instant + aligned)
    weights = gains[np.arange(scene.positions.size), codes]
    depth = scene.target[1]
    return np.array([abs(np.sum(weights * np.exp(2j * math.pi * scene.frequency
                                                 * (focus_delays(scene, (x, depth)) - aligned))))
                     for x in lateral])


def peak_side_lobe_db(lateral, profile) -> float:
    """Largest lobe outside the main lobe, in dB against its peak."""
    lateral = np.asarray(lateral, dtype=float)
    profile = np.asarray(profile, dtype=float)
    if lateral.shape != profile.shape or lateral.size < 3:
        raise ValueError("profile and lateral positions differ in length or are too short")
    if not np.all(np.isfinite(profile)) or np.any(profile < 0):
        raise ValueError("profile holds NaN, inf or a negative magnitude")

    # main lobe out to the first minimum on each side
    peak = int(np.argmax(profile))
    left = peak
    while left > 0 and profile[left - 1] < profile[left]:
        left -= 1
    right = peak
    while right < profile.size - 1 and profile[right + 1] < profile[right]:
        right += 1
    if left == 0 or right == profile.size - 1:
        raise ValueError("the main lobe reaches the end of the lateral span")

    side = max(profile[:left].max(), profile[right + 1:].max())
    return 20 * math.log10(side / profile[peak])


# MISMATCH

def sample_mismatch(rng: np.random.Generator, channels: int = CHANNELS) -> np.ndarray:
    """Per-channel, per-code gain factors: a gain error common to every code, a step error and a
    phase error at each code below the top, which is the reference of both."""
    common_db = rng.normal(0, GAIN_SIGMA_DB, (channels, 1))
    step_db = rng.normal(0, STEP_ERROR_WORST_DB / WORST_OF_SAMPLES, (channels, CELLS + 1))
    phase_deg = rng.normal(0, PHASE_SPREAD_WORST_DEG / WORST_OF_SAMPLES, (channels, CELLS + 1))
    step_db[:, CELLS] = 0
    phase_deg[:, CELLS] = 0
    return 10 ** ((common_db + step_db) / 20) * np.exp(1j * np.radians(phase_deg))


def channel_gains(code_gains, mismatch) -> np.ndarray:
    """Per-channel gains from a VGA's gain per code (codes 0 to 8) and the mismatch factors."""
    code_gains = np.asarray(code_gains, dtype=complex)
    if code_gains.shape != (CELLS + 1,):
        raise ValueError(f"a gain is needed at every code from 0 to {CELLS}")
    return mismatch * code_gains[None, :]


def ideal_gains(top: complex, channels: int = CHANNELS) -> np.ndarray:
    """N/8 of the top-code gain on every channel."""
    return np.tile(top * np.arange(CELLS + 1) / CELLS, (channels, 1))
