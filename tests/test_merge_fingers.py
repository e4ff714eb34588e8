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


# KIT FORMULA
# The kit's sg13_lv_nmos computes the diffusion of an even ng device when no as is given, with z1 the outer
# and z2 the shared diffusion length. The inner regions take the drain.
KIT_Z1 = 0.34e-6
KIT_Z2 = 0.38e-6


def kit_geometry(width, fingers):
    finger = width / fingers
    inner = (fingers - 2) / 2
    return {
        "ad": finger * KIT_Z2 / 2 * fingers,
        "as": finger * (2 * KIT_Z1 + inner * KIT_Z2),
        "pd": (finger + KIT_Z2) * fingers,
        "ps": 2 * (finger * (2 + inner) + 2 * KIT_Z1 + inner * KIT_Z2),
    }


def test_generator_device_merges_to_the_kit_formula(tmp_path):
    result, out = run("generator_switch.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    assert list(merged) == ["X0"]
    nets, params = merged["X0"]
    assert params["ng"] == "8"
    assert float(params["w"]) == pytest.approx(80e-6)

    # the first finger puts s in the drain slot, so the kit's source figures land on the drain terminal
    assert nets[0] == "s" and nets[2] == "d"
    kit = kit_geometry(80e-6, 8)
    assert float(params["as"]) == pytest.approx(kit["ad"])
    assert float(params["ps"]) == pytest.approx(kit["pd"])
    assert float(params["ad"]) == pytest.approx(kit["as"])
    assert float(params["pd"]) == pytest.approx(kit["ps"])


def test_kit_formula_known_answer():
    kit = kit_geometry(80e-6, 8)
    assert kit["ad"] == pytest.approx(15.2e-12)
    assert kit["as"] == pytest.approx(18.2e-12)
    assert kit["pd"] == pytest.approx(83.04e-6)
    assert kit["ps"] == pytest.approx(103.64e-6)
