from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .sinefit import fit_sine

FREQUENCY = 5e6
MIN_LENGTH = 700e-9
SETTLE = 300e-9
GUARD = 20e-9
TOP_CODE = 8
COLUMNS = ("time", "vin", "vout", "code")
MIN_INPUT_RATIO = 10.0  # input amplitude over its fit residual


# RECORD

def check_columns(record, names):
    """Turn each named column of a frozen record into a 1-D float array, and check that the columns are
    finite, of one length, at least two rows long, and that time increases."""
    for name in names:
        column = np.asarray(getattr(record, name), dtype=float)
        if column.ndim != 1:
            raise ValueError(f"column {name}: expected 1-D data, got shape {column.shape}")
        if not np.all(np.isfinite(column)):
            raise ValueError(f"column {name} holds NaN or inf")
        object.__setattr__(record, name, column)

    sizes = {getattr(record, name).size for name in names}
    if len(sizes) != 1:
        raise ValueError(f"columns differ in length: {sorted(sizes)}")
    if record.time.size < 2:
        raise ValueError(f"short record: {record.time.size} rows")

    steps = np.diff(record.time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"time does not increase at row {row} ({record.time[row]:.6e} s)")


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    code: np.ndarray

    def __post_init__(self):
        check_columns(self, COLUMNS)
        levels = np.rint(self.code)
        if levels.min() < 0 or levels.max() > TOP_CODE:
            raise ValueError(f"code leaves 0..{TOP_CODE} (seen {self.code.min():g} to {self.code.max():g})")


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, columns) -> dict[str, np.ndarray]:
    """The named columns of a record file: a header line of column names, then one row per time point."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such record")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
                if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty record")

    # header
    _, names = numbered[0]
    names = [name.lower() for name in names]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of column names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: short record: {len(rows)} rows")

    table = np.array(rows)
    return {name: table[:, names.index(name)] for name in columns}


def read_record(path) -> Record:
    """Read the channel bench record."""
    columns = read_columns(path, COLUMNS)
    try:
        return Record(**columns)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# DWELLS

@dataclass(frozen=True)
class Dwell:
    code: int
    start: float  # s
    end: float  # s, the next code change or the end of the record
    vin: complex | None = None
    vout: complex | None = None

    @property
    def length(self) -> float:
        return self.end - self.start

    @property
    def gain(self) -> complex:
        if self.vin is None or self.vout is None:
            raise ValueError(f"{describe(self)} has no fit")
        return self.vout / self.vin

    @property
    def gain_db(self) -> float:
        magnitude = abs(self.gain)
        if magnitude == 0:
            raise ValueError(f"{describe(self)} has zero gain")
        return 20 * math.log10(magnitude)

    @property
    def phase_deg(self) -> float:
        return math.degrees(np.angle(self.gain))


class Worst(NamedTuple):
    value: float
    dwell: Dwell


def describe(dwell: Dwell) -> str:
    return f"code {dwell.code} dwell at {dwell.start * 1e6:.3f}-{dwell.end * 1e6:.3f} us"


def split_dwells(record: Record, min_length: float = MIN_LENGTH) -> list[Dwell]:
    """Runs of constant rounded code, in time order, at least `min_length` long."""
    levels = np.rint(record.code).astype(int)
    firsts = np.concatenate([[0], np.flatnonzero(np.diff(levels)) + 1])
    ends = np.concatenate([firsts[1:], [levels.size - 1]])

    dwells = []
    for first, end in zip(firsts, ends):
        dwell = Dwell(code=int(levels[first]), start=float(record.time[first]),
                      end=float(record.time[end]))
        # Keep a mute at any length. The reset ahead of the restart is shorter than
        # a dwell, and the restart dwell is found by it.
        if dwell.code == 0 or dwell.length >= min_length:
            dwells.append(dwell)
    return dwells


def fit_dwells(record: Record, dwells: list[Dwell], frequency: float = FREQUENCY,
               settle: float = SETTLE, guard: float = GUARD) -> list[Dwell]:
    """Input and output phasors of every dwell at code 1 or above. Mutes are passed through unfitted."""
    fitted = []
    for dwell in dwells:
        if dwell.code == 0:
            fitted.append(dwell)
            continue

        # Fit a whole number of periods ending at the guard, so that output
        # harmonics stay out of the fundamental. The samples that bracket the
        # window are taken too, because the time grid rarely hits its edges.
        last = dwell.end - guard
        periods = math.floor((last - dwell.start - settle) * frequency)
        if periods < 2:
            raise ValueError(f"{describe(dwell)}: settled window is shorter than two periods")
        first = last - periods / frequency
        lower = max(int(np.searchsorted(record.time, first, side="right")) - 1, 0)
        upper = min(int(np.searchsorted(record.time, last, side="left")), record.time.size - 1)
        window = slice(lower, upper + 1)

        try:
            vin = fit_sine(record.time[window], record.vin[window], frequency)
            vout = fit_sine(record.time[window], record.vout[window], frequency)
        except ValueError as error:
            raise ValueError(f"{describe(dwell)}: {error}") from None
        if vin.amplitude <= MIN_INPUT_RATIO * vin.residual:
            raise ValueError(f"{describe(dwell)}: no {frequency / 1e6:g} MHz sine at the input")
        fitted.append(replace(dwell, vin=vin.phasor, vout=vout.phasor))
    return fitted


def measure_dwells(record: Record, frequency: float = FREQUENCY, min_length: float = MIN_LENGTH,
                   settle: float = SETTLE, guard: float = GUARD) -> list[Dwell]:
    return fit_dwells(record, split_dwells(record, min_length), frequency, settle, guard)


# SEQUENCE

def _ramp_indices(dwells: list[Dwell]) -> list[int]:
    firsts: dict[int, int] = {}
    for index, dwell in enumerate(dwells):
        if dwell.code >= 1:
            firsts.setdefault(dwell.code, index)

    missing = [code for code in range(1, TOP_CODE + 1) if code not in firsts]
    if missing:
        raise ValueError(f"ramp has no dwell at code {', '.join(map(str, missing))}")
    indices = [firsts[code] for code in range(1, TOP_CODE + 1)]
    if indices != sorted(indices):
        seen = sorted(firsts, key=firsts.get)
        raise ValueError(f"ramp codes are out of order: {' '.join(map(str, seen))}")
    return indices


def ramp_dwells(dwells: list[Dwell]) -> list[Dwell]:
    """The first dwell of each code 1..8, checked to come in order."""
    return [dwells[index] for index in _ramp_indices(dwells)]


def restart_dwell(dwells: list[Dwell]) -> Dwell:
    """The first code-8 dwell after a mute that follows the ramp."""
    top = _ramp_indices(dwells)[-1]
    reset = next((index for index in range(top + 1, len(dwells)) if dwells[index].code == 0), None)
    if reset is None:
        raise ValueError("no reset to code 0 after the ramp")
    restart = next((index for index in range(reset + 1, len(dwells))
                    if dwells[index].code == TOP_CODE), None)
    if restart is None:
        raise ValueError(f"no code {TOP_CODE} dwell after the reset at {dwells[reset].start * 1e6:.3f} us")
    return dwells[restart]


# LINEAR REFERENCE

def pole_for_phase(phase_deg: float, frequency: float = FREQUENCY) -> float:
    """The single pole that lags by -phase_deg at `frequency`."""
    if not (math.isfinite(phase_deg) and -90 < phase_deg < 0):
        raise ValueError(f"a single pole cannot give a phase of {phase_deg} deg")
    return frequency / math.tan(math.radians(-phase_deg))


def linear_record(record: Record, pole: float) -> Record:
    """The record of a linear circuit on the same time grid and input: a gain equal to the code, then one pole.

    The pole's output is solved exactly for an input that is linear between time points."""
    if not (math.isfinite(pole) and pole > 0):
        raise ValueError(f"pole must be positive and finite, got {pole}")
    tau = 1 / (2 * math.pi * pole)
    drive = record.code * record.vin
    steps = np.diff(record.time)
    decay = np.exp(-steps / tau)
    ramp = 1 - tau * (1 - decay) / steps

    output = np.empty_like(drive)
    output[0] = drive[0]
    for index in range(steps.size):
        output[index + 1] = (decay[index] * output[index] + (1 - decay[index]) * drive[index]
                             + ramp[index] * (drive[index + 1] - drive[index]))
    return replace(record, vout=output)


def fit_floor_pct(record: Record, frequency: float = FREQUENCY) -> Worst:
    """vector_error_pct of the linear reference whose pole gives the top ramp dwell's phase."""
    top = ramp_dwells(measure_dwells(record, frequency))[-1]
    reference = linear_record(record, pole_for_phase(top.phase_deg, frequency))
    return vector_error_pct(measure_dwells(reference, frequency))


# FIGURES

def gain_error_db(dwells: list[Dwell]) -> Worst:
    """Worst ramp dwell against 20 log10(N) dB."""
    # A record cut before the restart is incomplete, so it fails here as well.
    restart_dwell(dwells)
    worst = None
    for dwell in ramp_dwells(dwells):
        error = abs(dwell.gain_db - 20 * math.log10(dwell.code))
        if worst is None or error > worst.value:
            worst = Worst(error, dwell)
    return worst


def vector_error_pct(dwells: list[Dwell]) -> Worst:
    """Worst dwell at code 1 or above, restart included, against N/8 of the ramp's top-code gain."""
    restart_dwell(dwells)
    top = ramp_dwells(dwells)[-1].gain
    if top == 0:
        raise ValueError("top-code gain is zero")

    worst = None
    for dwell in dwells:
        if dwell.code == 0:
            continue
        share = dwell.code / TOP_CODE
        error = 100 * abs(dwell.gain / top - share) / share
        if worst is None or error > worst.value:
            worst = Worst(error, dwell)
    return worst
