import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "electrical_table"
SCRIPT = ROOT / "doc" / "curves" / "electrical_table.py"

spec = importlib.util.spec_from_file_location("electrical_table", SCRIPT)
electrical_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(electrical_table)
Row = electrical_table.Row
TableError = electrical_table.TableError


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def table(project):
    return electrical_table.document("config.toml", project / "run", "make electrical-table", project)


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def edit_report(project, change):
    path = project / "run" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# KNOWN ANSWER

def test_known_table(project):
    text = table(project)
    assert text.startswith("Written by doc/curves/electrical_table.py through `make electrical-table`")
    assert "verdict FAIL" in text
    assert row_line(text, "gain_step_error")[:6] == [
        "gain_step_error", "at most 0.2 dB", "0.12 dB", "slow_cold", "extracted", "met"]
    assert row_line(text, "input_offset")[:6] == [
        "input_offset", "at most 3 mV, sigma of 30 samples", "0.37 mV", "tt, sigma of 30 samples", "schematic", "met"]
    assert row_line(text, "cmfb_stability")[:6] == [
        "cmfb_stability", "60 to 180 deg", "70.4 deg", "fast_hot", "schematic", "met"]
    assert row_line(text, "hd3")[:6] == ["hd3", "at least 55 dB", "47.2 dB", "slow_cold", "schematic", "stretch, missed"]
    assert row_line(text, "startup")[:6] == ["startup", "at most 5 us", "5.4 us", "slow_cold", "schematic", "missed"]
    assert row_line(text, "flow_setup_slack")[:6] == [
        "flow_setup_slack", "at least 0 ns (tt only)", "", "", "not measured", "pending"]
    assert "- flow_setup_slack: the flow script is not built yet" in text


def test_failed_run_is_a_miss(project):
    def crash(report):
        report["checks"]["spec"]["items"][-1].update(status="error", text="1 of 3 runs gave no value")
    edit_report(project, crash)
    assert row_line(table(project), "startup")[5] == "missed, run failed"


def test_rows_keep_the_configuration_order(project):
    names = [line.split("|")[1].strip() for line in table(project).splitlines() if line.startswith("| ")]
    assert names[1:] == ["gain_step_error", "input_offset", "cmfb_stability", "hd3", "flow_setup_slack", "startup"]


def test_run_origin(project):
    edit_report(project, lambda report: report.update(
        inputs={"limits.toml": hashlib.sha256((project / "limits.toml").read_bytes()).hexdigest()}))
    assert "The run's 1 inputs equal the files in the working tree" in table(project)
    (project / "limits.toml").write_text((project / "limits.toml").read_text() + "\n")
    assert "1 of the run's 1 inputs differ from the working tree" in table(project)


# WORST IN BOTH ORDERS

def limit_row(low=None, high=None):
    return Row("row", "bench.figure", low, high, "dB", False, (), 0, "", "")


@pytest.mark.parametrize("low, high, values, expected", [
    (None, 0.2, [("tt", 0.05, "schematic"), ("fast_hot", 0.15, "schematic")], "fast_hot"),
    (None, 0.2, [("fast_hot", 0.15, "schematic"), ("tt", 0.05, "schematic")], "fast_hot"),
    (55.0, None, [("tt", 48.3, "schematic"), ("slow_cold", 47.2, "schematic")], "slow_cold"),
    (55.0, None, [("slow_cold", 47.2, "schematic"), ("tt", 48.3, "schematic")], "slow_cold"),
    (60.0, 180.0, [("tt", 70.0, "schematic"), ("fast_hot", 175.0, "schematic")], "fast_hot"),
    (60.0, 180.0, [("fast_hot", 175.0, "schematic"), ("tt", 70.0, "schematic")], "fast_hot"),
    (60.0, 180.0, [("tt", 65.0, "schematic"), ("fast_hot", 170.0, "schematic")], "tt"),
    (60.0, 180.0, [("fast_hot", 170.0, "schematic"), ("tt", 65.0, "schematic")], "tt"),
])
def test_worst_in_both_orders(low, high, values, expected):
    assert electrical_table.worst(limit_row(low, high), values)[0] == expected


def test_worst_from_reversed_values(project):
    path = project / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    text = table(project)
    assert row_line(text, "gain_step_error")[2:4] == ["0.12 dB", "slow_cold"]
    assert row_line(text, "cmfb_stability")[2:4] == ["70.4 deg", "fast_hot"]
    assert row_line(text, "hd3")[2:4] == ["47.2 dB", "slow_cold"]


# MISSING OR GARBLED INPUT

def garble_values(project, old, new):
    path = project / "run" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("damage", [
    lambda project: (project / "run" / "report.json").unlink(),
    lambda project: (project / "run" / "spec" / "values.csv").unlink(),
    lambda project: (project / "run" / "report.json").write_text('{"verdict": "FAIL", "checks": {'),
    lambda project: (project / "run" / "report.json").write_text(""),
    lambda project: edit_report(project, lambda report: report.pop("verdict")),
    lambda project: edit_report(project, lambda report: report["checks"].pop("spec")),
    lambda project: edit_report(project, lambda report: report["checks"]["spec"]["items"].pop(0)),
    lambda project: edit_report(project, lambda report: report["checks"]["spec"]["items"].append(
        {"name": "power", "status": "pass"})),
    lambda project: edit_report(project, lambda report: report["checks"]["spec"]["items"][0].update(status="odd")),
    lambda project: edit_report(project, lambda report: report["checks"]["spec"].update(notes=[])),
    lambda project: edit_report(project, lambda report: report["figures"].update({"spec.startup": 3.7})),
    lambda project: (project / "run" / "spec" / "values.csv").write_text(""),
    lambda project: garble_values(project, "row,where,value", "row,place,value"),
    lambda project: garble_values(project, "0.12,dB", "0.12dB,dB"),
    lambda project: garble_values(project, "0.37,mV", "nan,mV"),
    lambda project: garble_values(project, "77.4,deg,schematic", "77.4,deg"),
    lambda project: garble_values(project, "5.4,us,schematic", "5.4,us,drawn"),
    lambda project: garble_values(project, "input_offset,", "input_offset_gone,"),
    lambda project: (project / "limits.toml").write_text("[[spec]]\nname = "),
])
def test_bad_input_fails(project, damage):
    damage(project)
    with pytest.raises((OSError, TableError)):
        table(project)


def test_script_exits_non_zero_on_a_missing_report(project, tmp_path):
    (project / "run" / "report.json").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", "config.toml", "--run", str(project / "run"),
                             "--root", str(project), "--doc", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert not (tmp_path / "table.md").exists()


def test_script_writes_the_table(project, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", "config.toml", "--run", str(project / "run"),
                             "--root", str(project), "--doc", str(tmp_path / "table.md")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| startup | at most 5 us | 5.4 us |" in (tmp_path / "table.md").read_text()


def test_drawn_cell_names_the_netlist(tmp_path):
    (tmp_path / "drawn.toml").write_text(
        '[library]\ncells = ["bias", "core"]\n\n[[cell]]\nname = "core"\nextracted = "build/core.spice"\n')
    drawn = electrical_table.drawn_cells("drawn.toml", tmp_path)
    assert drawn == ["core"]
    assert electrical_table.netlist_text("schematic", drawn) == "extracted core, other blocks schematic"
    assert electrical_table.netlist_text("schematic", []) == "schematic"
    assert electrical_table.netlist_text("command bench, as printed", drawn) == "command bench, as printed"
