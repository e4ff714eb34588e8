#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.icarus import BenchError, bench_inputs, gate_design, read_count, read_result, run_bench  # noqa: E402,F401

RTL = (Path("rtl/vga_slice_ctrl.sv"), Path("rtl/vga_sequencer.sv"))
NETLIST = Path("build/slice_ctrl/vga_slice_ctrl.v")
SOURCES = Path("benches/slice_ctrl")
FIGURE = "slice_ctrl_failures"

# bench top, its count of faults, and the count that shows it did some work
BENCHES = (("ctrl_check", "failures", "checks"), ("ctrl_reset", "unknown_outputs", "samples"))


def main():
    folder, cell_models = bench_inputs(RTL, NETLIST, SOURCES, BENCHES, "slice-ctrl")
    views = {"rtl": list(RTL), "gate": gate_design(folder, NETLIST, cell_models)}

    # One count for each view, the sum of the checker's failures and the reset bench's unknown outputs.
    total = 0
    for view, design in views.items():
        parts = []
        view_total = 0
        for top, figure, work in BENCHES:
            count, done, reports = run_bench(folder, SOURCES, top, view, design, figure, work)
            parts.append(f"{top} {figure} {count} over {done} {work}")
            if reports:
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
