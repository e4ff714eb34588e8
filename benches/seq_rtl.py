#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.icarus import BenchError, bench_inputs, gate_design, read_count, read_result, run_bench  # noqa: E402,F401

RTL = Path("rtl/vga_sequencer.sv")
NETLIST = Path("build/seq/vga_sequencer.v")
SOURCES = Path("benches/seq_rtl")

# bench top, its figure, and the count that shows it did some work
BENCHES = (("seq_check", "failures", "checks"), ("seq_reset", "unknown_outputs", "samples"))


def main():
    folder, cell_models = bench_inputs([RTL], NETLIST, SOURCES, BENCHES, "seq")
    views = {"rtl": [RTL], "gate": gate_design(folder, NETLIST, cell_models)}

    totals = {figure: 0 for _, figure, _ in BENCHES}
    for top, figure, work in BENCHES:
        for view, design in views.items():
            count, done, reports = run_bench(folder, SOURCES, top, view, design, figure, work)
            print(f"# {top} on the {view} view: {figure} {count} over {done} {work}")
            if reports:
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
