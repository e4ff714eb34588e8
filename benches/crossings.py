#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = "build/crossings"
CONFIG = f"{BUILD}/crossings.toml"
BASE_CONFIG = "signoff/reechogain.toml"


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # rppd, MIM and HBT corner
    params: dict = field(default_factory=dict)
    about: str = ""


CROSSINGS = [
    Crossing("fast_hot_1v14", "ff", 1.14, 70, "wcs", about="fast and hot at the low supply, passives slow"),
    Crossing("slow_hot_1v14", "ss", 1.14, 70, "bcs", about="slow and hot at the low supply, passives fast"),
    Crossing("slow_cold_1v26", "ss", 1.26, 0, "bcs", about="slow and cold at the high supply, passives fast"),
    Crossing("fast_hot_cm_low", "ff", 1.26, 70, "bcs", {"cm_offset": -0.03},
             about="fast_hot with the input common mode 30 mV below vcmi"),
]

# FIGURES
# Names in parentheses are read from the ngspice log, the rest from what signoff sim printed.
FIGURES = [
    ("codes", "step_error_db", "gain step error (dB)"),
    ("codes", "phase_spread_deg", "phase spread (deg)"),
    ("codes", "mute_db", "mute depth, code 0 against code 8 (dB)"),
    ("idd", "change_pct", "supply current change (%)"),
    ("noise", "en_nv", "input noise (nV/rtHz)"),
    ("hd3", "hd3_rejection_db", "HD3 rejection at full scale (dB)"),
    ("cmfb_loop", "phase_margin_deg", "CMFB phase margin (deg)"),
    ("cmfb_loop", "unity_mhz", "CMFB unity-gain frequency (MHz)"),
    ("startup", "settle_us", "start-up (us)"),
    ("bias_loops", "ref_overshoot_pct", "reference loop overshoot (%)"),
    ("bias_loops", "vdrv_overshoot_pct", "vdrv loop overshoot (%)"),
    ("channel", "gain_error_db", "channel gain error (dB)"),
    ("channel", "vector_error_pct", "channel vector error (%)"),
    ("channel", "drive_dip_mv", "driver gate dip below vdrv (mV)"),
    ("op", "idd_ua", "vdda current (uA)"),
    ("op", "v(vcmi)", "vcmi (V)"),
    ("op", "v(xdut.vocm)", "vocm (V)"),
    ("op", "v(xdut.vdrv)", "vdrv (V)"),
    ("op", "v(outp)", "output common mode (V)"),
]

BENCHES = list(dict.fromkeys(bench for bench, _, _ in FIGURES))




def folder(bench, crossing):
    return f"{BUILD}/{bench}-{crossing.name}"


def command(bench, crossing):
    return (f"signoff sim -j 1 --samples 0 {CONFIG} {bench} "
            f"--corner {crossing.name} --out {folder(bench, crossing)}")


# CONFIGURATION
def load(path, seen=()):
    """A configuration with its includes, as a list of tables."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    table = tomllib.loads((ROOT / path).read_text())
    tables = [table]
    if "include" in table:
        tables = load(table["include"], (*seen, path)) + tables
    return tables


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return f"{value:g}" if isinstance(value, float) else str(value)


def write_config(path):
    lines = [f'include = "{BASE_CONFIG}"', ""]
    for crossing in CROSSINGS:
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd:g}", f"temp = {crossing.temp:g}"]
        lines += [f'{part} = "{crossing.passives}"' for part in ("res", "cap", "hbt")]
        if crossing.params:
            lines.append(f"params = {toml_value(crossing.params)}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


# RESULTS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_run(bench, crossing):
    """Every figure of one run as printed, or ValueError when the run failed or its log is unreadable."""
    log = ROOT / f"{folder(bench, crossing)}.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    prefix = f"{bench} {crossing.name}: "
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"{log} has {len(lines)} lines of figures for {bench} at {crossing.name}")
    summary = lines[0][len(prefix):]
    pairs = [pair.partition("=") for pair in summary.split(", ")]
    if not all(re.fullmatch(r"[\w().]+", key) and equals and value for key, equals, value in pairs):
        raise ValueError(f"{bench} at {crossing.name} failed: {summary}")
    # A measure repeated in a loop prints as a spread, never a figure of this table.
    printed = {key: value for key, _, value in pairs if ".." not in value}

    run = ROOT / folder(bench, crossing) / "spec" / bench / crossing.name
    deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else ""
    if not deck:
        raise ValueError(f"{run}/run.sp is missing")
    # A parameter that no line of the deck reads would leave the crossing without its condition.
    body = [line for line in deck.splitlines() if not line.lower().startswith(".param")]
    for parameter in crossing.params:
        if not any(re.search(rf"\b{parameter}\b", line) for line in body):
            raise ValueError(f"the deck of {bench} never reads {parameter}, which {crossing.name} sets")
    for line in (run / "run.log").read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"(v\([\w.]+\)) = ({NUMBER})", line.strip())
        if match:
            printed.setdefault(match[1], match[2])
    return printed


def figure_text(name, text):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise ValueError(f"{name} is {text}")
    return f"{float(text):.3f}" if name.startswith("v(") else text


# LIMITS
def limits(tables):
    """{figure: [(row name, min, max, stretch, corners)]} from the rows that hold a single run."""
    found = {}
    for table in tables:
        for row in table.get("spec", []):
            if row.get("samples"):
                continue
            found.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max"), row.get("stretch", False), row.get("corners")))
    return found


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def limit_text(rows):
    parts = []
    for name, low, high, stretch, corners in rows:
        text = bound_text(low, high)
        if stretch:
            text += " (stretch)"
        if corners:
            text += f" ({', '.join(corners)} only)"
        parts.append(f"{text}, {name}")
    return "<br>".join(parts)


def missed(rows, crossing, value):
    """Rows that hold at this crossing and that the value misses, binding first."""
    misses = []
    for name, low, high, stretch, corners in rows:
        if corners and crossing.name not in corners:
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            misses.append((stretch, name))
    return sorted(misses)


# DOCUMENT
def document(values, rows, generator):
    crossing_list = [f"- {crossing.name}: {crossing.process}, {crossing.vdd:.2f} V, {crossing.temp:g} C, "
                     f"rppd, MIM and HBT at {crossing.passives}"
                     + (f", {', '.join(f'{key} = {value:g}' for key, value in crossing.params.items())}"
                        if crossing.params else "")
                     + f" ({crossing.about})" for crossing in CROSSINGS]
    header = ["Figure", "Limit", *(crossing.name for crossing in CROSSINGS), "Command"]
    lines = [
        f"Written by benches/crossings.py through `{generator}`. Edit the script, not this file.",
        "",
        "# Crossings",
        "",
        "The locked corners (tt, slow_cold and fast_hot) are run by CI. The crossings below are the other "
        "ends of the specification's ranges, and the shortest bench of each block is run once at each of them "
        "outside CI. Every figure comes from the channel configuration, with the drawn core, load and buffer as their "
        "merged extractions and the bias and drivers as schematics with their estimated wire loads.",
        "",
        *crossing_list,
        "",
        "Every bench takes the input common mode from vcmi plus cm_offset, which a crossing sets as a "
        "corner parameter.",
        "",
        "Figures are as signoff sim printed them, and the op voltages are rounded to 1 mV. A figure in bold "
        "misses a binding row that holds at that crossing. The command column gives the run at CROSSING.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    misses = []
    for bench, name, label in FIGURES:
        cells = []
        for crossing in CROSSINGS:
            text = values[bench, crossing.name][name]
            failed = missed(rows.get(f"{bench}.{name}", []), crossing, float(text))
            misses += [(stretch, row, crossing.name, bench, name, text) for stretch, row in failed]
            shown = figure_text(name, text)
            cells.append(f"**{shown}**" if any(not stretch for stretch, _ in failed) else shown)
        place = CROSSINGS[0]
        example = f"`{command(bench, place).replace(place.name, 'CROSSING')}`"
        lines.append(f"| {label} | {limit_text(rows.get(f'{bench}.{name}', []))} | {' | '.join(cells)} | "
                     f"{example} |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += [f"- {name} = {text} at {where} misses {row}{' (stretch)' if stretch else ''}."
                  for stretch, row, where, bench, name, text in sorted(misses)]
    else:
        lines.append("- Every figure meets every row that holds at its crossing.")
    lines.append("")
    return "\n".join(lines), misses


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Runs of the shortest benches at the crossings, and their table.")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("config", help=f"write {CONFIG}")
    actions.add_parser("commands", help="print the signoff sim command of every run, one a line")
    writer = actions.add_parser("doc", help="read every run and write the table")
    writer.add_argument("--doc", default="doc/crossings.md", help="document to write")
    writer.add_argument("--generator", default="make crossings", help="command named on the first line")
    arguments = parser.parse_args()

    try:
        if arguments.action == "config":
            (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
            write_config(ROOT / CONFIG)
            return 0
        if arguments.action == "commands":
            for crossing in CROSSINGS:
                for bench in BENCHES:
                    print(f"{command(bench, crossing)} > {folder(bench, crossing)}.log 2>&1")
            return 0

        rows = limits(load(CONFIG))
        values, errors = {}, []
        for crossing in CROSSINGS:
            for bench in BENCHES:
                try:
                    values[bench, crossing.name] = read_run(bench, crossing)
                except (OSError, ValueError) as error:
                    errors.append(str(error))
        for bench, name, _ in FIGURES:
            for crossing in CROSSINGS:
                printed = values.get((bench, crossing.name))
                if printed is None:
                    continue
                if name not in printed:
                    errors.append(f"{bench} at {crossing.name} printed no {name}")
                    continue
                try:
                    figure_text(name, printed[name])
                except ValueError as error:
                    errors.append(f"{bench} at {crossing.name}: {error}")
        if errors:
            raise ValueError("\n".join(errors))
        text, misses = document(values, rows, arguments.generator)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    Path(arguments.doc).write_text(text)
    for stretch, row, where, bench, name, value in sorted(misses):
        print(f"{row}{' (stretch)' if stretch else ''} missed at {where}: {bench}.{name} = {value}")
    print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
