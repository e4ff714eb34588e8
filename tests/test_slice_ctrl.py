import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "slice_ctrl"
SCRIPT = ROOT / "benches" / "slice_ctrl.py"
SLIP = ROOT / "tests" / "faults" / "slice_ctrl_slip.patch"

spec = importlib.util.spec_from_file_location("slice_ctrl", SCRIPT)
slice_ctrl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slice_ctrl)


def case(name):
    return (CASES / name).read_text()


# READING THE LOGS
def test_known_counts():
    assert slice_ctrl.read_result(case("check_two_failures.txt"), "failures", "checks") == 2
    assert slice_ctrl.read_count(case("check_two_failures.txt"), "checks") == 8279
    assert slice_ctrl.read_result(case("reset_five_unknown.txt"), "unknown_outputs", "samples") == 5


@pytest.mark.parametrize("name", ["check_no_figure.txt", "check_twice.txt", "check_garbled.txt",
                                  "check_negative.txt", "check_nothing_checked.txt"])
def test_bad_log_fails(name):
    with pytest.raises(slice_ctrl.BenchError):
        slice_ctrl.read_result(case(name), "failures", "checks")


def test_figure_of_the_other_bench_is_not_taken():
    with pytest.raises(slice_ctrl.BenchError):
        slice_ctrl.read_result(case("reset_five_unknown.txt"), "failures", "checks")


# WHOLE SCRIPT
# The RTL itself stands in for the gate-level netlist, so the script runs in a second and each view can carry
# a different design.
def run_script(folder, environment=None):
    if environment is None:
        environment = {**os.environ, "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def project(folder, netlist=True):
    shutil.copytree(ROOT / "benches" / "slice_ctrl", folder / "benches" / "slice_ctrl")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "run").mkdir()
    if netlist:
        (folder / "build" / "slice_ctrl").mkdir(parents=True)
        (folder / "build" / "slice_ctrl" / "vga_slice_ctrl.v").write_text(
            (ROOT / "rtl" / "vga_slice_ctrl.sv").read_text() + (ROOT / "rtl" / "vga_sequencer.sv").read_text())


def view_counts(text):
    return {view: int(count) for view, count in re.findall(r"^# (\w+) view: slice_ctrl_failures (\d+)", text,
                                                           re.MULTILINE)}


def figure(text):
    values = re.findall(r"^slice_ctrl_failures = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1
    return int(values[0])


def test_clean_design_passes(tmp_path):
    project(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert view_counts(result.stdout) == {"rtl": 0, "gate": 0}
    assert figure(result.stdout) == 0


def test_slip_in_one_view_is_counted_once(tmp_path):
    project(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-i", str(SLIP)], cwd=tmp_path, check=True)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    counts = view_counts(result.stdout)
    assert counts["gate"] == 0
    assert counts["rtl"] > 100
    assert figure(result.stdout) == counts["rtl"]


# MISSING INPUTS
def test_missing_netlist_fails(tmp_path):
    project(tmp_path, netlist=False)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "build/slice_ctrl/vga_slice_ctrl.v is missing" in result.stderr
    assert "slice_ctrl_failures =" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    project(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(tmp_path, environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_bench_source_fails(tmp_path):
    project(tmp_path)
    (tmp_path / "benches" / "slice_ctrl" / "ctrl_reset.sv").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ctrl_reset.sv is missing" in result.stderr


def test_netlist_that_does_not_compile_fails(tmp_path):
    project(tmp_path)
    shutil.copy(CASES / "broken_netlist.v", tmp_path / "build" / "slice_ctrl" / "vga_slice_ctrl.v")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "slice_ctrl_failures =" not in result.stdout
