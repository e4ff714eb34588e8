import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "curves"
SCRIPT = ROOT / "doc" / "curves" / "plot_curves.py"

spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)
CurveError = plot_curves.CurveError


# KNOWN ANSWERS

def test_phase_deviation_in_millidegrees():
    deviations = plot_curves.phase_deviations({1: -16.0, 2: -16.002, 3: -16.004})
    assert deviations[1] == pytest.approx(2.0)
    assert deviations[2] == pytest.approx(0.0, abs=1e-9)
    assert deviations[3] == pytest.approx(-2.0)


def test_recorded_codes_run():
    plot_curves.check_summary((CASES / "codes_fast_hot.log").read_text(), "codes", "fast_hot")
    figures = plot_curves.read_figures((CASES / "codes_run.log").read_text())
    phases = {code: plot_curves.figure(figures, f"code_phase_deg_{code}") for code in range(1, 9)}
    deviations = plot_curves.phase_deviations(phases)
    assert deviations[1] == pytest.approx(0.95, abs=1e-6)
    assert deviations[8] == pytest.approx(-0.95, abs=1e-6)


def test_recorded_sweep():
    table = plot_curves.read_table(CASES / "noise_input.txt", ("frequency", "en_nv"))
    assert table["frequency"] == pytest.approx([1e5, 1.2589254e5, 1.5848932e5])
    assert table["en_nv"][0] == pytest.approx(10.14811)


def test_netlist_source(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench codes\n* vga_bias\n.subckt vga_bias a\n.ends\n")
    assert plot_curves.netlist_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* vga_core, extracted by Magic\n.subckt vga_core a\n.ends\n")
    assert plot_curves.netlist_source(tmp_path) == "extracted vga_core"


# MISSING OR GARBLED INPUT

def test_failed_run_stops():
    with pytest.raises(CurveError):
        plot_curves.check_summary((CASES / "failed_run.log").read_text(), "gain_phase", "tt")


@pytest.mark.parametrize("bench, corner", [("codes", "tt"), ("noise_sweep", "fast_hot")])
def test_run_of_another_bench_or_corner_stops(bench, corner):
    with pytest.raises(CurveError):
        plot_curves.check_summary((CASES / "codes_fast_hot.log").read_text(), bench, corner)


@pytest.mark.parametrize("text", [
    "",
    "code_phase_deg_1 = -16.4\ncode_phase_deg_1 = -16.5\n",
    "code_phase_deg_1 = nan\n",
    "code_phase_deg_1 = -16.4deg\n",
    "code_phase_deg_2 = -16.4\n",
])
def test_bad_figure_fails(text):
    with pytest.raises(CurveError):
        plot_curves.figure(plot_curves.read_figures(text), "code_phase_deg_1")


@pytest.mark.parametrize("text", [
    "",
    " frequency en_nv\n",
    " frequency en_nv\n 1e5 10.1\n",
    " frequency gain_db\n 1e5 10.1\n 2e5 9.9\n",
    " frequency en_nv\n 1e5 10.1\n 2e5\n",
    " frequency en_nv\n 1e5 10.1\n 2e5 nan\n",
    " frequency en_nv\n 1e5 10.1\n 2e5 9.9x\n",
])
def test_bad_table_fails(tmp_path, text):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(CurveError):
        plot_curves.read_table(tmp_path / "table.txt", ("frequency", "en_nv"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        plot_curves.read_table(tmp_path / "absent.txt", ("frequency", "en_nv"))
