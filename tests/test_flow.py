import os
import subprocess
import sys
from pathlib import Path

import pytest

from reechogain.flow import FlowError, flow_figures, read_measurement, read_route_violations

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def measurement(setup, hold, antenna=0):
    lines = [f"figure setup {corner} {value}" for corner, value in setup.items()]
    lines += [f"figure hold {corner} {value}" for corner, value in hold.items()]
    lines.append(f"figure antenna_nets {antenna}")
    return "\n".join(lines) + "\n"


def route_log(*counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


# KNOWN ANSWER

def test_recorded_logs():
    figures = flow_figures((CASES / "flow_measure.txt").read_text(), (CASES / "flow_route.txt").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(8.98889, abs=1e-5)
    assert figures["hold_slack_ns"] == pytest.approx(0.19919, abs=1e-5)
    assert figures["route_violations"] == 3  # last router count 1, antenna nets 2


def test_negative_slack_keeps_its_sign():
    text = measurement({"slow": -0.35, "fast": 1.2}, {"slow": 0.4, "fast": -0.02})
    figures = flow_figures(text, route_log(0))
    assert figures["setup_slack_ns"] == pytest.approx(-0.35)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


# WORST CORNER

@pytest.mark.parametrize("slow, fast", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_setup_in_both_orders(slow, fast):
    text = measurement({"slow": slow, "fast": fast}, {"slow": 0.3, "fast": 0.3})
    assert flow_figures(text, route_log(0))["setup_slack_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("slow, fast", [(0.1, 0.45), (0.45, 0.1)])
def test_worst_hold_in_both_orders(slow, fast):
    text = measurement({"slow": 9.0, "fast": 9.0}, {"slow": slow, "fast": fast})
    assert flow_figures(text, route_log(0))["hold_slack_ns"] == pytest.approx(0.1)


def test_last_router_count_wins():
    assert read_route_violations(route_log(7, 2, 0)) == 0
    assert read_route_violations(route_log(0, 4)) == 4


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("text", [
    "",
    measurement({"slow": 1.0}, {"slow": 0.2, "fast": 0.2}),
    measurement({"slow": 1.0, "fast": 1.0}, {"fast": 0.2}),
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}).replace("figure antenna_nets 0\n", ""),
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}) + "figure setup slow 3.0\n",
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}) + "figure antenna_nets 1\n",
    measurement({"slow": "nan", "fast": 1.0}, {"slow": 0.2, "fast": 0.2}),
    measurement({"slow": 1e30, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}),
    measurement({"slow": "1.0ns", "fast": 1.0}, {"slow": 0.2, "fast": 0.2}),
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}) + "figure hold typ 0.5\n",
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}) + "figure setup slow\n",
    measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2}, antenna=-1),
])
def test_bad_measurement_fails(text):
    with pytest.raises(FlowError):
        read_measurement(text)


@pytest.mark.parametrize("text", [
    "",
    route_log(0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    route_log("x"),
])
def test_bad_route_log_fails(text):
    with pytest.raises(FlowError):
        read_route_violations(text)


# SCRIPT

def fake_tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def run_script(tmp_path, make_body, openroad_body):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "make", make_body)
    fake_tool(tools, "openroad", openroad_body)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                       FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "seq_flow.py"), "--work", str(tmp_path / "work")],
                          env=environment, capture_output=True, text=True, cwd=ROOT)


def test_script_fails_with_the_flow(tmp_path):
    result = run_script(tmp_path, "echo routing failed; exit 2", "exit 0")
    assert result.returncode != 0
    assert "_ns =" not in result.stdout and "route_violations" not in result.stdout


def test_script_fails_without_route_log(tmp_path):
    figures = measurement({"slow": 1.0, "fast": 1.0}, {"slow": 0.2, "fast": 0.2})
    result = run_script(tmp_path, "exit 0", f"printf '{figures}'")
    assert result.returncode != 0
    assert "_ns =" not in result.stdout and "route_violations" not in result.stdout


def test_script_prints_figures(tmp_path):
    figures = measurement({"slow": 4.5, "fast": 6.0}, {"slow": 0.3, "fast": 0.15}, antenna=1)
    log_folder = "logs/ihp-sg13g2/vga_sequencer/base"
    make_body = f"mkdir -p {log_folder} && printf '{route_log(2)}' > {log_folder}/5_2_route.log"
    result = run_script(tmp_path, make_body, f"printf '{figures}'")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert lines == ["setup_slack_ns = 4.5000", "hold_slack_ns = 0.1500", "route_violations = 3"]
