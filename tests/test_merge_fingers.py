import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def run(case, tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:5], dict(item.split("=") for item in fields[6:]))
    return found


def test_fingers_merge_with_summed_geometry(tmp_path):
    result, out = run("two_fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    assert set(merged) == {"X0", "X2"}
    nets, params = merged["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(20e-6)
    # X1 faces the other way, so its source area joins X0's drain
    assert float(params["ad"]) == pytest.approx(3.8e-12)
    assert float(params["as"]) == pytest.approx(5.3e-12)
    assert float(params["pd"]) == pytest.approx(20.76e-6)
    assert float(params["ps"]) == pytest.approx(31.06e-6)
    assert devices(out)["X2"][1]["ng"] == "1"
    assert "C0 a vss 1f" in out.read_text()


def test_multi_finger_input_fails(tmp_path):
    result, _ = run("multi_finger.spice", tmp_path)
    assert result.returncode != 0


def test_netlist_without_subckt_fails(tmp_path):
    result, _ = run("no_subckt.spice", tmp_path)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result, _ = run("absent.spice", tmp_path)
    assert result.returncode != 0
