#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/vga_sequencer.sv")
NETLIST = Path("build/seq/vga_sequencer.v")
SOURCES = Path("benches/seq_rtl")
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")

# bench top, its figure, and the count that shows it did some work
BENCHES = (("seq_check", "failures", "checks"), ("seq_reset", "unknown_outputs", "samples"))
REPORT_LINES = 10


class BenchError(Exception):
    pass


def read_count(text, name):
    """The single 'name = N' line of a simulation log, as a count."""
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of '{name} = ' where one was expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def read_result(text, figure, work):
    count = read_count(text, figure)
    if read_count(text, work) == 0:
        raise BenchError(f"{work} = 0, so the bench checked nothing")
    return count


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{command[0]} exited with {result.returncode}, from {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def inputs():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing, and make seq builds it")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cell_models = [cells / name for name in CELL_MODELS]
    for path in [RTL, *(SOURCES / f"{top}.sv" for top, _, _ in BENCHES), *cell_models]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(os.environ["SIGNOFF_DIR"]), cell_models


def main():
    folder, cell_models = inputs()

    # The kit's cell models carry their own timescale and Yosys writes none, so the netlist gets one.
    gate = folder / "vga_sequencer_gate.v"
    gate.write_text("`timescale 1ns/1ps\n" + NETLIST.read_text())
    views = {"rtl": [RTL], "gate": [*cell_models, gate]}

    totals = {figure: 0 for _, figure, _ in BENCHES}
    for top, figure, work in BENCHES:
        for view, design in views.items():
            program = folder / f"{top}_{view}.vvp"
            run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(SOURCES / f"{top}.sv"),
                 *map(str, design)], folder / f"{top}_{view}_compile.log")
            text = run(["vvp", "-n", str(program)], folder / f"{top}_{view}.log")
            count = read_result(text, figure, work)
            print(f"# {top} on the {view} view: {figure} {count} over {read_count(text, work)} {work}")
            if count > 0:
                reports = [line for line in text.splitlines() if " ns, " in line][:REPORT_LINES]
                print("\n".join(f"#   {line}" for line in reports))
            totals[figure] += count

    # Each figure is the sum over the RTL and the gate-level netlist.
    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"seq_rtl: {error}")
