from __future__ import annotations

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
FAILURE = re.compile(r"^\s*Error\b|simulation interrupted|no simulations run|aborted|timestep too small",
                     re.IGNORECASE)


def defined_subckts(text: str) -> set[str]:
    return {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def resolve(path: Path, root: Path, held: set[str]) -> list[str]:
    """Deck lines with every $ROOT include inlined, less the subcircuits that the netlist holds.

    A block that signoff supplies in $SIGNOFF_NETLIST (a drawn core's half-pairs and quads, once
    extracted) is taken from there, and the project's schematic copy in spice/ is left out.
    """
    lines = []
    skipping = False
    for line in (root / path).read_text().splitlines():
        include = INCLUDE.match(line)
        subckt = SUBCKT.match(line)
        if include:
            lines += resolve(Path(include[1]), root, held)
        elif subckt and subckt[1].lower() in held:
            skipping = True
        elif skipping:
            skipping = not ENDS.match(line)
        else:
            lines.append(line)
    return lines


def run_ngspice(name: str, deck: str, folder: Path, log_name: str | None = None) -> Path:
    """Writes NAME.sp in folder, runs it in batch mode and returns its log. A non-zero exit or an error line in
    either stream raises."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / (log_name or f"{name}.log")
    errors = log.with_suffix(".err")

    # ngspice's notes on stderr would split the figure lines if both went to one file
    with log.open("w") as output, errors.open("w") as error_output:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=error_output).returncode
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit status {status}"
        raise RuntimeError(f"ngspice run {name} failed ({detail}), see {log}")
    return log
