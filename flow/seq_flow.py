#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from reechogain.flow import CORNERS, FlowError, flow_figures, read_measurement  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "vga_sequencer"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def work_folder(argument):
    if argument:
        return Path(argument).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def required(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"seq_flow: {name} is not set")
    return value


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-40:]) + "\n")
        sys.exit(f"seq_flow: {command[0]} failed with code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(
        description="Routes the sequencer with the stock flow and prints its timing and route figures.")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    arguments = parser.parse_args()

    flow_home = Path(required("FLOW_HOME"))
    cell_liberty = Path(required("PDK_ROOT")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    work = work_folder(arguments.work)
    if ROOT.is_relative_to(work):
        sys.exit(f"seq_flow: the work folder {work} holds the source tree")

    # STOCK FLOW
    # Every run starts from an empty folder, because the flow's own dependencies miss changes to config.mk.
    # The target finish stops after the GDS, ahead of the flow's LVS.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"],
        work / "flow.log", cwd=work)

    # MEASUREMENT ON THE FINAL DATABASE
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
                       SLOW_LIB_FILES=str(cell_liberty / LIBERTY["slow"]),
                       FAST_LIB_FILES=str(cell_liberty / LIBERTY["fast"]))
    measurement_log = work / "measure.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(FLOW / "measure.tcl")],
        measurement_log, cwd=work, env=environment)

    # FIGURES
    route_log = work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"
    try:
        measurement = measurement_log.read_text()
        slack, _ = read_measurement(measurement)
        figures = flow_figures(measurement, route_log.read_text())
    except (OSError, FlowError) as error:
        sys.exit(f"seq_flow: {error}")

    for check in ("setup", "hold"):
        corners = ", ".join(f"{corner} {slack[check][corner]:.3f} ns" for corner in CORNERS)
        print(f"# {check} slack: {corners}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    main()
