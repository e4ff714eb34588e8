import os
import re
import shutil
import subprocess
from pathlib import Path

CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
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


def bench_inputs(rtl, netlist, sources, benches, make_target):
    """The run folder and the kit's cell models, once every file and tool that the benches read is there."""
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, and make {make_target} builds it")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cell_models = [cells / name for name in CELL_MODELS]
    for path in [*rtl, *(sources / f"{top}.sv" for top, _, _ in benches), *cell_models]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(os.environ["SIGNOFF_DIR"]), cell_models


def gate_design(folder, netlist, cell_models):
    """The synthesised netlist with the kit's cell models. Those carry their own timescale and Yosys writes
    none, so the netlist gets one."""
    gate = folder / f"{netlist.stem}_gate.v"
    gate.write_text("`timescale 1ns/1ps\n" + netlist.read_text())
    return [*cell_models, gate]


def run_bench(folder, sources, top, view, design, figure, work):
    """One testbench on one view: its count, the count of work it did, and its first failure reports."""
    program = folder / f"{top}_{view}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(sources / f"{top}.sv"), *map(str, design)],
        folder / f"{top}_{view}_compile.log")
    text = run(["vvp", "-n", str(program)], folder / f"{top}_{view}.log")
    count = read_result(text, figure, work)
    reports = [line for line in text.splitlines() if " ns, " in line][:REPORT_LINES] if count > 0 else []
    return count, read_count(text, work), reports
