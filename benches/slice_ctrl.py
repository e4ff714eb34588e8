#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = (Path("rtl/vga_slice_ctrl.sv"), Path("rtl/vga_sequencer.sv"))
NETLIST = Path("build/slice_ctrl/vga_slice_ctrl.v")
SOURCES = Path("benches/slice_ctrl")
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
FIGURE = "slice_ctrl_failures"

# bench top, its count of faults, and the count that shows it did some work
BENCHES = (("ctrl_check", "failures", "checks"), ("ctrl_reset", "unknown_outputs", "samples"))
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
        raise BenchError(f"{NETLIST} is missing, and make slice-ctrl builds it")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cell_models = [cells / name for name in CELL_MODELS]
    for path in [*RTL, *(SOURCES / f"{top}.sv" for top, _, _ in BENCHES), *cell_models]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(os.environ["SIGNOFF_DIR"]), cell_models


def main():
    folder, cell_models = inputs()

    # The kit's cell models carry their own timescale and Yosys writes none, so the netlist gets one.
    gate = folder / "vga_slice_ctrl_gate.v"
    gate.write_text("`timescale 1ns/1ps\n" + NETLIST.read_text())
    views = {"rtl": list(RTL), "gate": [*cell_models, gate]}

    # One count for each view, the sum of the checker's failures and the reset bench's unknown outputs.
    total = 0
    for view, design in views.items():
        parts = []
        view_total = 0
        for top, figure, work in BENCHES:
            program = folder / f"{top}_{view}.vvp"
            run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(SOURCES / f"{top}.sv"),
                 *map(str, design)], folder / f"{top}_{view}_compile.log")
            text = run(["vvp", "-n", str(program)], folder / f"{top}_{view}.log")
            count = read_result(text, figure, work)
            parts.append(f"{top} {figure} {count} over {read_count(text, work)} {work}")
            if count > 0:
                reports = [line for line in text.splitlines() if " ns, " in line][:REPORT_LINES]
                print("\n".join(f"#   {top}, {view}: {line}" for line in reports))
            view_total += count
        print(f"# {view} view: {FIGURE} {view_total} ({', '.join(parts)})")
        total += view_total

    print(f"{FIGURE} = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"slice_ctrl: {error}")
