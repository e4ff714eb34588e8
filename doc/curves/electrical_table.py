#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL"}
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "command bench, as printed"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


# CONFIGURATION
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: tuple
    samples: int
    statistic: str
    about: str


def load_tables(path, root, seen=()):
    """A configuration and the files that it includes, included ones first."""
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        table = tomllib.loads((Path(root) / path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    included = table.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += load_tables(name, root, (*seen, path))
    return tables + [table]


def read_rows(config, root):
    rows = []
    for table in load_tables(config, root):
        for entry in table.get("spec", []):
            low, high = entry.get("min"), entry.get("max")
            if low is None and high is None:
                raise TableError(f"row {entry.get('name')} has no limit")
            rows.append(Row(entry["name"], entry["figure"], low, high, entry.get("unit", ""),
                            entry.get("stretch", False), tuple(entry.get("corners", ())),
                            entry.get("samples", 0), entry.get("statistic", ""), entry.get("about", "")))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{config} names a row twice")
    return rows


def unit_text(row):
    return f" {row.unit}" if row.unit and row.unit != "count" else ""


def limit_text(row):
    unit = unit_text(row)
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    else:
        text = f"at most {row.high:g}{unit}"
    if row.samples:
        text += f", {row.statistic} of {row.samples} samples" if row.statistic else \
            f", every one of {row.samples} samples"
    if row.corners:
        text += f" ({', '.join(row.corners)} only)"
    return text


# RUN
def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise TableError(f"{path} gives no verdict")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise TableError(f"{path} has no spec check, so the run left the rows out")
    return report


def drawn_cells(config, root):
    """Cells that the configuration simulates from a layout or the project's own extraction."""
    drawn = []
    for table in load_tables(config, root):
        for entry in table.get("cell", []):
            if entry.get("layout") or entry.get("extracted"):
                drawn.append(entry["name"])
    return drawn


# signoff calls a row schematic when any block of its netlist is, so a row on a drawn core among
# schematic blocks is named for both.
def netlist_text(netlist, drawn):
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, other blocks schematic"
    return netlist


def read_values(path, drawn=()):
    """{row: [(where, value, netlist)]} from the run's values.csv."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise TableError(f"{path} line {number} has {len(fields)} fields")
        row, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: {row} is {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {row} is {text}")
        if netlist not in NETLISTS:
            raise TableError(f"{path} line {number}: unknown netlist {netlist!r}")
        values.setdefault(row, []).append((where, value, netlist_text(NETLISTS[netlist], drawn)))
    return values


def worst(row, values):
    """The value with the least margin to the row's limit, first of equals."""
    def margin(entry):
        value = entry[1]
        if row.low is not None and row.high is not None:
            return min(value - row.low, row.high - value)
        return value - row.low if row.low is not None else row.high - value
    return min(values, key=margin)


def stretch_status(name, notes):
    statuses = [match[1] for note in notes if (match := re.match(rf"stretch row {name}, (met|missed)\b", note))]
    return statuses[0] if len(statuses) == 1 else None


def row_line(row, items, values, report):
    measured = values.get(row.name, [])
    notes = report["checks"]["spec"].get("notes", [])
    pending = ""
    if row.stretch:
        status = stretch_status(row.name, notes)
        if status is None and measured:
            raise TableError(f"the report gives no verdict for the stretch row {row.name}")
        status = f"stretch, {status or 'not measured'}"
    else:
        item = items.get(row.name)
        if item is None:
            raise TableError(f"the report has no item for row {row.name}")
        if item.get("status") == "pass":
            status = "met"
        elif item.get("status") in ("fail", "error"):
            pending = item.get("pending", "")
            status = "pending" if pending else "missed" if item["status"] == "fail" else "missed, run failed"
        else:
            raise TableError(f"row {row.name} has the status {item.get('status')!r}")
        if status == "met" and not measured:
            raise TableError(f"row {row.name} is met but has no value in values.csv")

    if not measured:
        return [row.name, limit_text(row), "", "", "not measured", status, row.about], pending
    where, value, netlist = worst(row, measured)
    reported = report.get("figures", {}).get(f"spec.{row.name}")
    if reported is not None and not math.isclose(reported, value, rel_tol=1e-6, abs_tol=1e-12):
        raise TableError(f"row {row.name}: the report's worst is {reported}, values.csv gives {value}")
    return [row.name, limit_text(row), f"{value:.4g}{unit_text(row)}", where, netlist, status, row.about], pending


# PROVENANCE
def git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def run_origin(report, root):
    """Which sources the run read, told by the input hashes that the report keeps."""
    inputs = report.get("inputs", {})
    if not inputs:
        return "The report lists no inputs, so the sources of the run are unknown."
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    commit = git(root, "rev-parse", "--short", "HEAD")
    place = f"the working tree at commit {commit}" if commit else "the working tree"
    if changed:
        return (f"{len(changed)} of the run's {len(inputs)} inputs differ from {place}: "
                + ", ".join(f"`{name}`" for name in changed) + ".")
    dirty = commit and git(root, "status", "--porcelain", "--", *inputs)
    return (f"The run's {len(inputs)} inputs equal the files in {place}"
            + (", some of them not committed." if dirty else "."))


# DOCUMENT
def document(config, run, generator, root):
    report = read_report(Path(run) / "report.json")
    values = read_values(Path(run) / "spec" / "values.csv", drawn_cells(config, root))
    rows = read_rows(config, root)
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    names = {row.name for row in rows}
    unknown = sorted(set(items) - names)
    if unknown:
        raise TableError(f"the report judges rows that {config} does not have: {', '.join(unknown)}")
    unknown = sorted(set(values) - names)
    if unknown:
        raise TableError(f"values.csv gives rows that {config} does not have: {', '.join(unknown)}")

    lines, pending = [], []
    for row in rows:
        cells, reason = row_line(row, items, values, report)
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
        if reason:
            pending.append(f"- {row.name}: {reason}")

    kind = "a partial run (signoff run --only)" if report["verdict"] == "PARTIAL" else "a whole run"
    text = [
        f"Written by doc/curves/electrical_table.py through `{generator}` from `{Path(run) / 'report.json'}`, "
        f"{kind} of `signoff run {config}` by signoff {report.get('version', 'of unknown version')} with the "
        f"verdict {report['verdict']}. Edit the script, not this file.",
        "",
        "# Electrical characteristics",
        "",
        "Each row of the channel's configuration is listed with its limit, the worst figure of the run over "
        "the corners and samples that the row holds at, and the netlist that gave it. Stretch rows gate "
        "nothing.",
        "",
        run_origin(report, root),
        "",
        "| Row | Limit | Worst | Where | Netlist | Status | Conditions |",
        "|---|---|---|---|---|---|---|",
        *lines,
    ]
    if pending:
        text += ["", "## Pending", "", *pending]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="The datasheet's electrical table from a signoff run.")
    parser.add_argument("--config", default="signoff/reechogain.toml", help="configuration, from the root")
    parser.add_argument("--run", default="build/signoff/reechogain", help="folder of the run's report.json")
    parser.add_argument("--doc", default="doc/electrical_table.md", help="document to write")
    parser.add_argument("--generator", default="make electrical-table", help="command named on the first line")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    arguments = parser.parse_args()

    try:
        text = document(arguments.config, arguments.run, arguments.generator, arguments.root)
    except (OSError, KeyError, TypeError, AttributeError, TableError) as error:
        print(f"electrical_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.doc).write_text(text)
    print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
