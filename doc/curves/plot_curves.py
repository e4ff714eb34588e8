#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PHASE_CORNERS = ["tt", "slow_cold", "fast_hot"]
CODES = range(1, 9)
FULL_SCALE_VPP = 0.4
SIZE = (6.4, 4.2)
DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CurveError(Exception):
    pass


# RUN FOLDERS
def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def check_summary(text, bench, corner):
    """The figure line that signoff sim printed for one run, which names an error instead of figures."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CurveError(f"signoff sim printed {len(lines)} lines of figures for {bench} at {corner}")
    pairs = [pair.partition("=") for pair in lines[0][len(prefix):].split(", ")]
    if not all(re.fullmatch(r"\w+", name) and equals and value for name, equals, value in pairs):
        raise CurveError(f"{bench} at {corner} failed: {lines[0][len(prefix):]}")


def read_figures(text):
    """Every "name = number" line of an ngspice log, as {name: [values]}."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    return figures


def figure(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise CurveError(f"{name} is printed {len(values)} times")
    if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
        raise CurveError(f"{name} is {values[0]}")
    return float(values[0])


def read_table(path, columns):
    """A wrdata file with a header of vector names, as {column: [values]}."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path} is empty")
    if lines[0] != list(columns):
        raise CurveError(f"{path} has columns {' '.join(lines[0])}, not {' '.join(columns)}")
    table = {column: [] for column in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise CurveError(f"{path} line {number} has {len(fields)} fields")
        for column, text in zip(columns, fields):
            if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
                raise CurveError(f"{path} line {number}: {column} is {text}")
            table[column].append(float(text))
    if len(table[columns[0]]) < 2:
        raise CurveError(f"{path} holds fewer than two points")
    return table


def netlist_source(run):
    """schematic, or the extracted cells of our own that the run simulated."""
    text = (Path(run) / "cells.spice").read_text()
    extracted = re.findall(r"^\* (vga_\w+), extracted", text, flags=re.MULTILINE)
    return f"extracted {', '.join(extracted)}" if extracted else "schematic"


def read_run(runs, bench, corner):
    """Figures and netlist of one signoff sim run that printed its figures cleanly."""
    check_summary((Path(runs) / f"{bench}_{corner}.log").read_text(), bench, corner)
    run = run_folder(runs, bench, corner)
    return run, read_figures((run / "run.log").read_text()), netlist_source(run)


# CURVES
def phase_deviations(phases):
    """Phase of each code minus the mean over the codes given, in millidegrees."""
    mean = sum(phases.values()) / len(phases)
    return {code: (phase - mean) * 1e3 for code, phase in phases.items()}


def save(figure_object, path, generator, source):
    figure_object.savefig(path, dpi=DPI, metadata={"Software": f"doc/curves/plot_curves.py through {generator}",
                                                   "Source": source})
    plt.close(figure_object)


def plot_gain_phase(runs, corner, doc, generator):
    run, figures, source = read_run(runs, "gain_phase", corner)
    columns = ("frequency", "gain_db", "phase_deg")
    tables = {code: read_table(run / f"gain_phase_code_{code}.txt", columns) for code in CODES}
    mute_db = figure(figures, "gain_5meg_db_0")

    figure_object, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                                         layout="constrained")
    colours = plt.get_cmap("viridis")
    for code in CODES:
        table = tables[code]
        frequency_mhz = [value / 1e6 for value in table["frequency"]]
        colour = colours((code - 1) / 7)
        gain_axis.semilogx(frequency_mhz, table["gain_db"], color=colour, linewidth=1, label=f"code {code}")
        phase_axis.semilogx(frequency_mhz, table["phase_deg"], color=colour, linewidth=1)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-10, 22)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (MHz)")
    phase_axis.grid(True, which="both", linewidth=0.3)
    figure_object.legend(fontsize=7, loc="outside right center")
    phase_axis.text(0.02, 0.06, f"code 0 (mute) is {mute_db:.0f} dB at 5 MHz and is not drawn",
                    transform=phase_axis.transAxes, fontsize=7)
    figure_object.suptitle(f"Gain and phase, inputs to outputs, {source}, {corner}", fontsize=9)
    save(figure_object, doc / "gain_phase.png", generator, f"{source}, {corner}")


def plot_phase_code(runs, doc, generator):
    figure_object, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    sources = set()
    for corner in PHASE_CORNERS:
        _, figures, source = read_run(runs, "codes", corner)
        sources.add(source)
        phases = {code: figure(figures, f"code_phase_deg_{code}") for code in CODES}
        deviations = phase_deviations(phases)
        axis.plot(list(CODES), [deviations[code] for code in CODES], marker="o", markersize=3, linewidth=1,
                  label=f"{corner}, mean {sum(phases.values()) / len(phases):.2f} deg")
    axis.set_xlabel("code")
    axis.set_ylabel("phase minus its mean over codes 1 to 8 (mdeg)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    # The codes bench echoes each phase to six digits, so steps of 0.1 mdeg are the print, not the circuit.
    axis.text(0.02, 0.03, "phase at 5 MHz from the codes bench, printed to 0.1 mdeg",
              transform=axis.transAxes, fontsize=7)
    source = " and ".join(sorted(sources))
    axis.set_title(f"Phase at 5 MHz against code, {source}", fontsize=9)
    figure_object.tight_layout()
    save(figure_object, doc / "phase_code.png", generator, f"{source}, {', '.join(PHASE_CORNERS)}")


def plot_noise(runs, corner, doc, generator):
    run, figures, source = read_run(runs, "noise_sweep", corner)
    table = read_table(run / "noise_input.txt", ("frequency", "en_nv"))
    spot = figure(figures, "en_5meg_nv")
    referred = figure(figures, "inoise_5meg_nv")
    # The curve is referred to one source at unit drive, the spot figure to the differential gain.
    if abs(referred - spot) > 0.01 * spot:
        raise CurveError(f"the curve's referral gives {referred} nV/rtHz at 5 MHz against {spot} from the gain")

    figure_object, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogx([value / 1e6 for value in table["frequency"]], table["en_nv"], linewidth=1.2)
    axis.plot([5.0], [spot], marker="o", markersize=4, color="tab:red")
    axis.annotate(f"{spot:.2f} nV/rtHz at 5 MHz", (5.0, spot), textcoords="offset points", xytext=(6, 8),
                  fontsize=8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"Input-referred noise at code 8, 1 kOhm source excluded, {source}, {corner}", fontsize=9)
    figure_object.tight_layout()
    save(figure_object, doc / "noise.png", generator, f"{source}, {corner}")


def plot_hd3_level(runs, corner, doc, generator):
    run, _, source = read_run(runs, "hd3_level", corner)
    table = read_table(run / "hd3_level.txt", ("source_peak_mv", "out_vpp", "hd3_rejection_db"))

    figure_object, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(table["out_vpp"], [-value for value in table["hd3_rejection_db"]], marker="o", markersize=3,
              linewidth=1.2)
    axis.axvline(FULL_SCALE_VPP, color="grey", linestyle=":", linewidth=1)
    axis.text(FULL_SCALE_VPP, 0.96, " full scale", transform=axis.get_xaxis_transform(), fontsize=8,
              va="top")
    axis.set_xlabel("differential output (Vpp)")
    axis.set_ylabel("HD3 (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Third harmonic at code 8, 5 MHz, {source}, {corner}", fontsize=9)
    figure_object.tight_layout()
    save(figure_object, doc / "hd3_level.png", generator, f"{source}, {corner}")


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the sweep runs in build/curves.")
    parser.add_argument("--runs", default="build/curves", help="folder of the signoff sim runs")
    parser.add_argument("--corner", default="tt", help="corner of the sweep runs")
    parser.add_argument("--doc", default="doc", help="folder for the pictures")
    parser.add_argument("--generator", default="make curves", help="command named in each picture")
    arguments = parser.parse_args()

    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain_phase(arguments.runs, arguments.corner, doc, arguments.generator)
        plot_phase_code(arguments.runs, doc, arguments.generator)
        plot_noise(arguments.runs, arguments.corner, doc, arguments.generator)
        plot_hd3_level(arguments.runs, arguments.corner, doc, arguments.generator)
    except (OSError, CurveError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    for name in ("gain_phase", "phase_code", "noise", "hd3_level"):
        print(f"wrote {doc / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
