from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCY = 5e6
CELLS = 8
CODES = range(0, CELLS + 1)
ACTIVE_CODES = range(1, CELLS + 1)

# Input offset sigma at the top code from the input_offset row (30 samples, tt, extracted core, load and buffer,
# CI run on b976bc0).
# The offset sources are not fixed: a B half's offset current changes sign when its cell turns on, so the
# output offset steps at every code change. Its variance is the same at every code while the gain goes
# with N, so the input-referred sigma scales as 8/N.
OFFSET_TOP_MV = 0.335

BLOCK_FILES = {"cell": "cell.log", "load": "load.log", "buffer": "buffer.log", "wire": "wire.txt"}


# BLOCK-RUN FILES

def read_figures(path, names) -> dict[str, float]:
    """The figures `names` from a file of "name = value" lines, among any other text."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such block-run file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None

    wanted = set(names)
    figures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        left, equals, right = line.partition("=")
        name = left.strip()
        if not equals or name not in wanted:
            continue
        try:
            value = float(right.strip())
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {right.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is {right.strip()}")
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return figures


def complex_names(*names: str) -> list[str]:
    return [f"{name}_{part}" for name in names for part in ("re", "im")]


def complex_figure(figures: dict[str, float], name: str) -> complex:
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


def matrix_names(prefix: str, suffix: str = "") -> list[str]:
    return complex_names(*(f"{prefix}_{pair}{suffix}" for pair in ("pp", "pn", "np", "nn")))


def matrix_figure(figures: dict[str, float], prefix: str, suffix: str = "") -> np.ndarray:
    """2 x 2 matrix over (sp, sn): entry [row, column] is the response at row to a drive at column."""
    return np.array([[complex_figure(figures, f"{prefix}_{row}{column}{suffix}") for column in "pn"]
                     for row in "pn"])


# WIRE CAPACITANCE

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?$", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def subckt_lines(text: str, name: str) -> list[list[str]]:
    """Element lines of subcircuit `name`, continuations joined, each split into fields."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    body: list[list[str]] | None = None
    closed = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if body is not None:
                raise ValueError(f".subckt {name} is defined twice")
            body = []
        elif body is not None and not closed:
            if keyword == ".ends":
                closed = True
            else:
                body.append(fields)
    if body is None:
        raise ValueError(f"no .subckt {name}")
    if not closed:
        raise ValueError(f".subckt {name} has no .ends")
    return body


def capacitor(fields: list[str]) -> tuple[str, str, float] | None:
    """(node, node, farads) of a capacitor line, None for any other element."""
    element = fields[0].lower()
    named = {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}
    if element.startswith("c"):
        if len(fields) < 4:
            raise ValueError(f"short capacitor line: {' '.join(fields)}")
        value = named.get("c", fields[3])
        return fields[1], fields[2], spice_number(value)
    if element.startswith("x") and any(field.lower() == "cparasitic" for field in fields):
        if "c" not in named:
            raise ValueError(f"cparasitic without c=: {' '.join(fields)}")
        return fields[1], fields[2], spice_number(named["c"])
    return None


def wire_capacitance(text: str, subckt: str = "vga_core", nodes=("sp", "sn")) -> dict[str, float]:
    """Every capacitor on the summing nodes of `subckt`: to anything else, and between the two."""
    positive, negative = (node.lower() for node in nodes)
    totals = {"c_sp": 0.0, "c_sn": 0.0, "c_sp_sn": 0.0}
    found = {positive: 0, negative: 0}
    for fields in subckt_lines(text, subckt):
        part = capacitor(fields)
        if part is None:
            continue
        first, second, value = part
        ends = {first.lower(), second.lower()}
        if ends == {positive, negative}:
            totals["c_sp_sn"] += value
        elif positive in ends:
            totals["c_sp"] += value
        elif negative in ends:
            totals["c_sn"] += value
        else:
            continue
        for node in ends & {positive, negative}:
            found[node] += 1

    empty = [node for node, count in found.items() if count == 0]
    if empty:
        raise ValueError(f"no capacitor on {', '.join(empty)} in .subckt {subckt}")
    return totals


def wire_admittance(capacitance: dict[str, float], frequency: float = FREQUENCY) -> np.ndarray:
    omega = 2 * math.pi * frequency
    ground = np.diag([capacitance["c_sp"], capacitance["c_sn"]])
    between = capacitance["c_sp_sn"] * np.array([[1, -1], [-1, 1]])
    return 1j * omega * (ground + between)


# MODEL

@dataclass(frozen=True)
class Model:
    """Gain, noise and offset per code from the block runs at one corner.

    Signs: a transconductance is the current into (sp, sn) per volt of inp - inn with both nodes held,
    and an admittance is the current drawn from (sp, sn) per volt on them.
    """

    gm_straight: np.ndarray  # one half-pair through its quad, straight
    gm_crossed: np.ndarray
    y_straight: np.ndarray  # quad drains, 2 x 2
    y_crossed: np.ndarray
    y_load: np.ndarray  # load with its CMFB
    y_buffer: np.ndarray  # follower gates
    y_wire: np.ndarray
    a_buffer: complex
    noise_halfpair: float  # A/rtHz, differential short-circuit current of one half-pair
    noise_load: float  # V/rtHz, differential open-circuit voltage of the load alone
    noise_buffer: float  # V/rtHz at the outputs, inputs held
    frequency: float = FREQUENCY

    # GAIN
    # G(N) = N * Gm_side * R_eff * A_buf, kept complex and solved over both summing nodes. With N
    # cells on, 8 + N halves steer straight and 8 - N crossed, and every summing node carries all
    # 16 quads, the load, the buffer gates and the wire at every code.
    def current(self, code: int) -> np.ndarray:
        return (CELLS + code) * self.gm_straight + (CELLS - code) * self.gm_crossed

    def admittance(self, code: int) -> np.ndarray:
        quads = (CELLS + code) * self.y_straight + (CELLS - code) * self.y_crossed
        return self.y_load + quads + self.y_buffer + self.y_wire

    def node_voltage(self, code: int) -> np.ndarray:
        return np.linalg.solve(self.admittance(code), self.current(code))

    def gain(self, code: int) -> complex:
        node = self.node_voltage(code)
        return complex(self.a_buffer * (node[0] - node[1]))

    def gain_db(self, code: int) -> float:
        return 20 * math.log10(abs(self.gain(code)))

    def phase_deg(self, code: int) -> float:
        return math.degrees(np.angle(self.gain(code)))

    # CELLS TURNED OFF
    # The comparison VGA removes the off cells, their quads and their current, so the summing
    # nodes carry only 2N quads. Its load and buffer are taken at the operating point of code N.
    def cells_off_gain(self, code: int, y_load: np.ndarray, y_buffer: np.ndarray, a_buffer: complex) -> complex:
        current = 2 * code * self.gm_straight
        admittance = y_load + 2 * code * self.y_straight + y_buffer + self.y_wire
        node = np.linalg.solve(admittance, current)
        return complex(a_buffer * (node[0] - node[1]))

    # NOISE
    # Every half-pair adds its noise at every code, straight or crossed. The load's open-circuit
    # noise is turned into a current through its own impedance, and the buffer's adds at the outputs.
    def differential_impedance(self, admittance: np.ndarray) -> complex:
        node = np.linalg.solve(admittance, np.array([0.5, -0.5]))
        return complex(node[0] - node[1])

    def output_noise(self, code: int) -> float:
        load_current = self.noise_load / abs(self.differential_impedance(self.y_load))
        current_squared = 2 * CELLS * self.noise_halfpair**2 + load_current**2
        node = math.sqrt(current_squared) * abs(self.differential_impedance(self.admittance(code)))
        return math.hypot(node * abs(self.a_buffer), self.noise_buffer)

    def input_noise(self, code: int) -> float:
        return self.output_noise(code) / abs(self.gain(code))

    # OFFSET
    @staticmethod
    def offset_sigma_mv(code: int) -> float:
        if code < 1:
            raise ValueError("code 0 has no input-referred offset")
        return OFFSET_TOP_MV * CELLS / code


CELL_NAMES = (complex_names("gm_sp_straight", "gm_sn_straight", "gm_sp_crossed", "gm_sn_crossed")
              + matrix_names("y", "_straight") + matrix_names("y", "_crossed") + ["noise_halfpair"])
LOAD_NAMES = matrix_names("z") + ["noise_load"]
BUFFER_NAMES = complex_names("a_buffer") + matrix_names("y") + ["noise_buffer"]
WIRE_NAMES = ["c_sp", "c_sn", "c_sp_sn"]


def build_model(cell: dict[str, float], load: dict[str, float], buffer: dict[str, float],
                wire: dict[str, float], frequency: float = FREQUENCY) -> Model:
    def pair(kind: str) -> np.ndarray:
        return np.array([complex_figure(cell, f"gm_sp_{kind}"), complex_figure(cell, f"gm_sn_{kind}")])

    return Model(
        gm_straight=pair("straight"),
        gm_crossed=pair("crossed"),
        y_straight=matrix_figure(cell, "y", "_straight"),
        y_crossed=matrix_figure(cell, "y", "_crossed"),
        y_load=np.linalg.inv(matrix_figure(load, "z")),
        y_buffer=matrix_figure(buffer, "y"),
        y_wire=wire_admittance(wire, frequency),
        a_buffer=complex_figure(buffer, "a_buffer"),
        noise_halfpair=cell["noise_halfpair"],
        noise_load=load["noise_load"],
        noise_buffer=buffer["noise_buffer"],
        frequency=frequency,
    )


def read_model(folder) -> Model:
    """The model from the block-run files that the model bench leaves in its run folder."""
    folder = Path(folder)
    return build_model(
        read_figures(folder / BLOCK_FILES["cell"], CELL_NAMES),
        read_figures(folder / BLOCK_FILES["load"], LOAD_NAMES),
        read_figures(folder / BLOCK_FILES["buffer"], BUFFER_NAMES),
        read_figures(folder / BLOCK_FILES["wire"], WIRE_NAMES),
    )


# COMPARISON

def worst_gain_error(model_db: dict[int, float], channel_db: dict[int, float]) -> tuple[float, int]:
    """Largest |model - channel| in dB over codes 1 to 8, with its code."""
    missing = [code for code in ACTIVE_CODES if code not in model_db or code not in channel_db]
    if missing:
        raise ValueError(f"no gain at code {', '.join(map(str, missing))}")
    worst = None
    for code in ACTIVE_CODES:
        error = abs(model_db[code] - channel_db[code])
        if not math.isfinite(error):
            raise ValueError(f"gain at code {code} is not finite")
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst


def phase_difference_deg(model: complex, channel: complex) -> float:
    return math.degrees(np.angle(model / channel))
