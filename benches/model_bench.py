#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.model import (ACTIVE_CODES, BLOCK_FILES, BUFFER_NAMES, CELL_NAMES, CELLS, CODES,  # noqa: E402
                              LOAD_NAMES, WIRE_NAMES, Model, build_model, phase_difference_deg,
                              read_figures, wire_capacitance, worst_gain_error)
from reechogain.decks import defined_subckts, resolve, run_ngspice  # noqa: E402

DECKS = Path("benches/model")
REFERENCE_CURRENT = 10e-6
CHANNEL_NAMES = [f"channel_gain_{part}_{code}" for code in CODES for part in ("re", "im")]


# DECKS

def render(name: str, root: Path, header: Path, netlist: Path, held: set[str], params: dict[str, float]) -> str:
    title, *body = resolve(DECKS / f"{name}.sp", root, held)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines + body) + "\n"


def simulate(name: str, deck: str, folder: Path) -> Path:
    return run_ngspice(name, deck, folder, BLOCK_FILES.get(name))


# WIRE CAPACITANCE

def write_wire(netlist_text: str, root: Path, folder: Path) -> Path:
    """Summing-node capacitors of vga_core, from the netlist when it holds the core, else the schematic."""
    if "vga_core" in defined_subckts(netlist_text):
        source, text = "SIGNOFF_NETLIST", netlist_text
    else:
        source, text = "spice/vga_core.spice", (root / "spice/vga_core.spice").read_text()
    capacitance = wire_capacitance(text)
    path = folder / BLOCK_FILES["wire"]
    path.write_text(f"* vga_core summing-node capacitors from {source}\n"
                    + "".join(f"{name} = {value:.6e}\n" for name, value in capacitance.items()))
    return path


# FIGURES

def channel_gains(figures: dict[str, float]) -> dict[int, complex]:
    return {code: complex(figures[f"channel_gain_re_{code}"], figures[f"channel_gain_im_{code}"])
            for code in CODES}


def decibels(value: complex) -> float:
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def report(model: Model, channel: dict[int, complex]) -> list[tuple[str, float]]:
    figures = []

    # per code
    model_db = {code: decibels(model.gain(code)) for code in ACTIVE_CODES}
    channel_db = {code: decibels(channel[code]) for code in ACTIVE_CODES}
    for code in ACTIVE_CODES:
        figures += [
            (f"model_gain_db_{code}", model_db[code]),
            (f"channel_gain_db_{code}", channel_db[code]),
            (f"model_phase_deg_{code}", model.phase_deg(code)),
            (f"channel_phase_deg_{code}", math.degrees(math.atan2(channel[code].imag, channel[code].real))),
            (f"phase_diff_deg_{code}", phase_difference_deg(model.gain(code), channel[code])),
            (f"model_noise_nv_{code}", model.input_noise(code) * 1e9),
            (f"model_offset_mv_{code}", model.offset_sigma_mv(code)),
        ]

    # block figures in the gain law
    top = abs(model.gain(CELLS))
    gm_side = abs(model.gm_straight[0] - model.gm_straight[1]) / 2
    r_eff = top / (CELLS * 2 * gm_side * abs(model.a_buffer))
    figures += [
        ("gm_side_us", gm_side * 1e6),
        ("r_eff_kohm", r_eff / 1e3),
        ("a_buffer", abs(model.a_buffer)),
        ("a_buffer_phase_deg", math.degrees(math.atan2(model.a_buffer.imag, model.a_buffer.real))),
    ]

    error, code = worst_gain_error(model_db, channel_db)
    figures += [("gain_error_code", float(code)), ("gain_error_db", error)]
    return figures


def main() -> int:
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    netlist_text = netlist.read_text()
    held = defined_subckts(netlist_text)

    def run(name: str, **params: float) -> Path:
        return simulate(name, render(name, root, header, netlist, held, params), folder)

    # BLOCK RUNS
    cell = read_figures(run("cell"), CELL_NAMES + ["dc_sp_straight", "dc_sn_straight",
                                                   "dc_sp_crossed", "dc_sn_crossed"])
    # core DC current, half the quads straight and half crossed
    sink = {side: -CELLS * (cell[f"dc_{side}_straight"] + cell[f"dc_{side}_crossed"]) for side in ("sp", "sn")}
    load = read_figures(run("load", sink_sp=sink["sp"], sink_sn=sink["sn"], reference_current=REFERENCE_CURRENT),
                        LOAD_NAMES + ["dc_sp", "dc_sn"])
    buffer = read_figures(run("buffer", input_sp=load["dc_sp"], input_sn=load["dc_sn"]), BUFFER_NAMES)
    wire = read_figures(write_wire(netlist_text, root, folder), WIRE_NAMES)
    model = build_model(cell, load, buffer, wire)

    # CHANNEL
    channel = channel_gains(read_figures(run("channel"), CHANNEL_NAMES))

    print(f"# summing nodes: {wire['c_sp'] * 1e15:.1f} fF and {wire['c_sn'] * 1e15:.1f} fF of wire, "
          f"{wire['c_sp_sn'] * 1e15:.1f} fF between them")
    figures = report(model, channel)
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
