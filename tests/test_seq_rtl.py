import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "seq_rtl"
SCRIPT = ROOT / "benches" / "seq_rtl.py"

spec = importlib.util.spec_from_file_location("seq_rtl", SCRIPT)
seq_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_rtl)


def case(name):
    return (CASES / name).read_text()


# READING THE LOGS
def test_known_counts():
    assert seq_rtl.read_result(case("check_three_failures.txt"), "failures", "checks") == 3
    assert seq_rtl.read_count(case("check_three_failures.txt"), "checks") == 120
    assert seq_rtl.read_result(case("reset_clean.txt"), "unknown_outputs", "samples") == 0


@pytest.mark.parametrize("name", ["check_no_figure.txt", "check_twice.txt", "check_garbled.txt",
                                  "check_negative.txt", "check_nothing_checked.txt", "empty.txt"])
def test_bad_log_fails(name):
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.read_result(case(name), "failures", "checks")


def test_figure_of_the_other_bench_is_not_taken():
    with pytest.raises(seq_rtl.BenchError):
        seq_rtl.read_result(case("reset_clean.txt"), "failures", "checks")


# MISSING INPUTS
def run_script(folder, environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True)


def project_without_netlist(folder):
    shutil.copytree(ROOT / "benches" / "seq_rtl", folder / "benches" / "seq_rtl")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "run").mkdir()


def test_missing_netlist_fails(tmp_path):
    project_without_netlist(tmp_path)
    result = run_script(tmp_path, {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "build/seq/vga_sequencer.v is missing" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    project_without_netlist(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(tmp_path, environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_netlist_that_does_not_compile_fails(tmp_path):
    project_without_netlist(tmp_path)
    (tmp_path / "build" / "seq").mkdir(parents=True)
    shutil.copy(CASES / "broken_netlist.v", tmp_path / "build" / "seq" / "vga_sequencer.v")
    result = run_script(tmp_path, {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failures =" not in result.stdout
