from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELLS = 8
COLUMNS = ("cell", "a_x_um", "a_y_um", "b_x_um", "b_y_um")
GRADIENT_PER_PITCH = 1e-3  # fraction of a half's Gm per cell pitch


@dataclass(frozen=True)
class Centroids:
    """A and B centroids of every cell, in um, indexed by cell."""

    a: np.ndarray  # shape (8, 2)
    b: np.ndarray
    pitch: float  # cell pitch along the row, um

    @property
    def centre(self) -> np.ndarray:
        return (self.a.mean(axis=0) + self.b.mean(axis=0)) / 2


def row_pitch(a: np.ndarray, b: np.ndarray) -> float:
    """Spacing of the cells along the row, which must be even."""
    steps = np.diff(np.sort((a[:, 0] + b[:, 0]) / 2))
    if steps.min() <= 0 or not np.allclose(steps, steps[0], rtol=1e-3):
        raise ValueError(f"cells are not evenly spaced along the row: steps {np.round(steps, 3)} um")
    return float(steps[0])


def read_centroids(path) -> Centroids:
    """Read the centroid file that the core's layout script writes."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such centroid file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    if not lines:
        raise ValueError(f"{path}: no header")

    rows = list(csv.reader(lines))
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")

    a = np.full((CELLS, 2), math.nan)
    b = np.full((CELLS, 2), math.nan)
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: row {number} has {len(row)} fields where the header has {len(header)}")
        fields = dict(zip(header, (field.strip() for field in row)))
        try:
            cell = int(fields["cell"])
            values = [float(fields[name]) for name in COLUMNS[1:]]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not a cell number and four coordinates") from None
        if not 0 <= cell < CELLS:
            raise ValueError(f"{path}: row {number}: no cell {cell}")
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}: row {number} holds NaN or inf")
        if not np.isnan(a[cell, 0]):
            raise ValueError(f"{path}: cell {cell} is given twice")
        a[cell] = values[0:2]
        b[cell] = values[2:4]

    absent = [str(cell) for cell in range(CELLS) if np.isnan(a[cell, 0])]
    if absent:
        raise ValueError(f"{path}: no row for cell {', '.join(absent)}")
    try:
        pitch = row_pitch(a, b)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return Centroids(a=a, b=b, pitch=pitch)


def mirrored(drawn: Centroids) -> Centroids:
    """A and B of every cell mirrored about the array centre.

    The A halves sit on one side in thermometer order from the centre and the B halves on the other,
    one half per cell pitch of the drawn row. This is the floorplan whose code-1 error the design
    review found (R5).
    """
    offsets = (np.arange(CELLS) + 0.5) * drawn.pitch
    centre = drawn.centre
    a = np.column_stack([centre[0] - offsets, np.full(CELLS, centre[1])])
    b = np.column_stack([centre[0] + offsets, np.full(CELLS, centre[1])])
    return Centroids(a=a, b=b, pitch=drawn.pitch)


def half_gm(centroids: Centroids, gradient_per_pitch: float, direction=(1.0, 0.0)) -> tuple[np.ndarray, np.ndarray]:
    """Gm of every A and B half, relative to a half at the array centre."""
    unit = np.asarray(direction, dtype=float)
    unit = unit / np.linalg.norm(unit)
    slope = gradient_per_pitch / centroids.pitch

    def gm(points):
        return 1 + slope * ((points - centroids.centre) @ unit)

    return gm(centroids.a), gm(centroids.b)


def code_gain(a: np.ndarray, b: np.ndarray, code: int) -> float:
    """On cells add A + B, off cells A - B, with cells 0 to N-1 on."""
    on = np.arange(CELLS) < code
    return float(np.sum(np.where(on, a + b, a - b)))


def step_error_db(centroids: Centroids, code: int = 1, gradient_per_pitch: float = GRADIENT_PER_PITCH,
                  direction=(1.0, 0.0)) -> float:
    """Step error of `code` against 20 log10(N/8), relative to the top code, under a linear gradient."""
    if not 1 <= code <= CELLS:
        raise ValueError(f"code {code} has no step")
    a, b = half_gm(centroids, gradient_per_pitch, direction)
    ratio = code_gain(a, b, code) / code_gain(a, b, CELLS)
    return 20 * math.log10(ratio / (code / CELLS))
