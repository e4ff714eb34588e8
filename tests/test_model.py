import cmath
import dataclasses
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from reechogain.model import (BLOCK_FILES, OFFSET_TOP_MV, Model, phase_difference_deg, read_model,
                              wire_admittance, wire_capacitance, worst_gain_error)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"

# The synthetic block runs in tests/cases/model: half-pairs of 100 uS a side with ideal quads,
# 5 kOhm and 1 pF from each summing node to ground, a buffer of 0.9.
GM = 1e-4
RESISTANCE = 5e3
CAPACITANCE = 1e-12
BUFFER = 0.9
OMEGA = 2 * math.pi * 5e6


def hand_gain(code):
    # 2N net units of GM into each node, differential voltage twice the node's
    node = 2 * code * GM / (1 / RESISTANCE + 1j * OMEGA * CAPACITANCE)
    return BUFFER * 2 * node


def synthetic(tmp_path=None):
    if tmp_path is None:
        return read_model(CASES)
    for name in BLOCK_FILES.values():
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS

def test_gain_known_answer():
    model = synthetic()

    for code in range(1, 9):
        assert abs(model.gain(code) - hand_gain(code)) < 1e-6 * abs(hand_gain(code))
    assert model.gain_db(8) == pytest.approx(20 * math.log10(14.4) - 10 * math.log10(1 + (OMEGA * 5e-9) ** 2),
                                             abs=1e-6)
    assert model.phase_deg(8) == pytest.approx(-math.degrees(math.atan(OMEGA * 5e-9)), abs=1e-6)
    assert abs(model.gain(0)) < 1e-12


def test_gain_law_ratio():
    model = synthetic()

    for code in range(1, 9):
        assert model.gain(code) / model.gain(8) == pytest.approx(code / 8, abs=1e-12)


def test_noise_known_answer():
    model = synthetic()
    node = RESISTANCE / abs(1 + 1j * OMEGA * CAPACITANCE * RESISTANCE)
    load_current = 40e-9 / RESISTANCE
    output = math.hypot(math.sqrt(16 * 2e-12**2 + load_current**2) * node * BUFFER, 5e-9)

    for code in (1, 8):
        assert model.output_noise(code) == pytest.approx(output, rel=1e-9)
        assert model.input_noise(code) == pytest.approx(output / abs(hand_gain(code)), rel=1e-9)
    assert model.input_noise(1) == pytest.approx(8 * model.input_noise(8), rel=1e-9)


def test_offset_scales_with_code():
    assert Model.offset_sigma_mv(8) == pytest.approx(OFFSET_TOP_MV)
    assert Model.offset_sigma_mv(1) == pytest.approx(8 * OFFSET_TOP_MV)
    with pytest.raises(ValueError):
        Model.offset_sigma_mv(0)


# WRONG SCALE AND SIGN

@pytest.mark.parametrize("old, new", [
    ("gm_sp_straight_re = 0.0001", "gm_sp_straight_re = 0.0002"),
    ("z_pp_re = 5000", "z_pp_re = 10000"),
    ("a_buffer_re = 0.9", "a_buffer_re = 1.8"),
], ids=["transconductance", "load", "buffer"])
def test_wrong_scale_is_seen(tmp_path, old, new):
    folder = synthetic(tmp_path)
    edit(folder / ("cell.log" if "gm" in old else "load.log" if "z_" in old else "buffer.log"), old, new)
    model = read_model(folder)

    errors = [abs(model.gain_db(code) - 20 * math.log10(abs(hand_gain(code)))) for code in range(1, 9)]
    assert max(errors) > 1.0


def test_swapped_buffer_sign_is_seen(tmp_path):
    folder = synthetic(tmp_path)
    edit(folder / "buffer.log", "a_buffer_re = 0.9", "a_buffer_re = -0.9")
    model = read_model(folder)

    assert abs(phase_difference_deg(model.gain(8), hand_gain(8))) == pytest.approx(180, abs=1e-6)


def test_crossed_half_that_does_not_cross_is_seen(tmp_path):
    folder = synthetic(tmp_path)
    edit(folder / "cell.log", "gm_sp_crossed_re = -0.0001", "gm_sp_crossed_re = 0.0001")
    edit(folder / "cell.log", "gm_sn_crossed_re = 0.0001", "gm_sn_crossed_re = -0.0001")
    model = read_model(folder)

    assert model.gain_db(1) - 20 * math.log10(abs(hand_gain(1))) == pytest.approx(20 * math.log10(8), abs=1e-6)


# WORST CODE

@pytest.mark.parametrize("errors, worst_code", [
    ({2: 0.15, 7: -0.05}, 2),
    ({2: -0.05, 7: 0.15}, 7),
    ({3: -0.12, 5: 0.04}, 3),
    ({3: 0.04, 5: -0.12}, 5),
], ids=["worst first", "worst last", "negative worst first", "negative worst last"])
def test_worst_gain_error(errors, worst_code):
    channel = {code: 20 * math.log10(code) for code in range(1, 9)}
    model = {code: value + errors.get(code, 0.0) for code, value in channel.items()}

    error, code = worst_gain_error(model, channel)

    assert error == pytest.approx(max(map(abs, errors.values())), abs=1e-12)
    assert code == worst_code


def test_worst_gain_error_needs_every_code():
    channel = {code: 20 * math.log10(code) for code in range(1, 9)}
    model = dict(channel)
    del model[5]

    with pytest.raises(ValueError, match="code 5"):
        worst_gain_error(model, channel)


def test_worst_gain_error_rejects_nan():
    channel = {code: 20 * math.log10(code) for code in range(1, 9)}
    model = dict(channel)
    model[4] = math.nan

    with pytest.raises(ValueError, match="code 4"):
        worst_gain_error(model, channel)


def test_phase_difference_sign():
    assert phase_difference_deg(cmath.rect(1, math.radians(-10)), cmath.rect(2, math.radians(-12))) == \
        pytest.approx(2.0, abs=1e-9)
    assert phase_difference_deg(cmath.rect(1, math.radians(-12)), cmath.rect(2, math.radians(-10))) == \
        pytest.approx(-2.0, abs=1e-9)


# BLOCK-RUN FILES

@pytest.mark.parametrize("name", list(BLOCK_FILES.values()))
def test_missing_file(tmp_path, name):
    folder = synthetic(tmp_path)
    (folder / name).unlink()

    with pytest.raises(FileNotFoundError, match=name):
        read_model(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("cell.log", "gm_sp_straight_re = 0.0001\n", "", "missing gm_sp_straight_re"),
    ("cell.log", "gm_sp_straight_re = 0.0001", "gm_sp_straight_re = 1e-4 uS", "not a number"),
    ("cell.log", "noise_halfpair = 2e-12", "noise_halfpair = nan", "noise_halfpair is nan"),
    ("load.log", "z_nn_re = 5000", "z_nn_re = ", "not a number"),
    ("load.log", "noise_load = 40e-9", "noise_load = 40e-9\nnoise_load = 41e-9", "given twice"),
    ("buffer.log", "a_buffer_im = 0", "a_buffer_im = inf", "a_buffer_im is inf"),
    ("wire.txt", "c_sn = 1e-12\n", "", "missing c_sn"),
], ids=["missing figure", "unit in value", "nan", "empty value", "twice", "inf", "missing wire"])
def test_garbled_file(tmp_path, name, old, new, message):
    folder = synthetic(tmp_path)
    edit(folder / name, old, new)

    with pytest.raises(ValueError, match=message):
        read_model(folder)


def test_empty_and_binary_files(tmp_path):
    folder = synthetic(tmp_path)
    (folder / "load.log").write_text("")
    with pytest.raises(ValueError, match="missing z_pp_re"):
        read_model(folder)

    (folder / "load.log").write_bytes(b"\xff\xfe\x00z_pp_re")
    with pytest.raises(ValueError, match="not a text file"):
        read_model(folder)


def test_singular_load_fails(tmp_path):
    folder = synthetic(tmp_path)
    edit(folder / "load.log", "z_pp_re = 5000", "z_pp_re = 0")
    edit(folder / "load.log", "z_nn_re = 5000", "z_nn_re = 0")

    with pytest.raises(np.linalg.LinAlgError):
        read_model(folder)


# WIRE CAPACITANCE

def test_wire_from_schematic():
    capacitance = wire_capacitance((ROOT / "spice" / "vga_core.spice").read_text())

    assert capacitance["c_sp"] == pytest.approx(150e-15)
    assert capacitance["c_sn"] == pytest.approx(150e-15)
    assert capacitance["c_sp_sn"] == 0


def test_wire_from_extracted_netlist():
    capacitance = wire_capacitance((CASES / "core_extracted.spice").read_text())

    assert capacitance["c_sp"] == pytest.approx(520e-15)
    assert capacitance["c_sn"] == pytest.approx(520e-15)
    assert capacitance["c_sp_sn"] == pytest.approx(60e-15)


def test_wire_between_nodes_counts_in_differential_mode():
    capacitance = {"c_sp": 0.0, "c_sn": 0.0, "c_sp_sn": 1e-12}
    model = dataclasses.replace(synthetic(), y_wire=wire_admittance(capacitance))

    # 1 pF between the nodes loads a differential signal like 2 pF from each node to ground
    expected = BUFFER * 2 * 2 * 8 * GM / (1 / RESISTANCE + 1j * OMEGA * 2e-12)
    assert abs(model.gain(8) - expected) < 1e-6 * abs(expected)


@pytest.mark.parametrize("text, message", [
    ((CASES / "core_no_sn.spice").read_text(), "no capacitor on sn"),
    ("* vga_core\n.subckt vga_cell a b\n.ends\n", "no .subckt vga_core"),
    (".subckt vga_core sp sn vss\nC0 sp vss 150f\nC1 sn vss 150f\n", "no .ends"),
    (".subckt vga_core sp sn vss\nC0 sp vss 150q\nC1 sn vss 150f\n.ends\n", "not a SPICE number"),
    (".subckt vga_core sp sn vss\nXW sp vss cparasitic\nC1 sn vss 150f\n.ends\n", "without c="),
], ids=["no sn", "no core", "no ends", "bad value", "no c"])
def test_wire_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        wire_capacitance(text)


# BENCH DECKS

def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_takes_blocks_from_the_netlist_first():
    bench = bench_module()

    schematic = "\n".join(bench.resolve(Path("benches/model/cell.sp"), ROOT, set()))
    drawn = "\n".join(bench.resolve(Path("benches/model/cell.sp"), ROOT, {"vga_halfpair", "vga_quad"}))

    assert ".subckt vga_halfpair" in schematic and ".subckt vga_quad" in schematic
    assert ".subckt vga_halfpair" not in drawn and ".subckt vga_quad" not in drawn
    assert "XHS inp inn das dbs vbn vdda 0 vga_halfpair" in drawn


def test_channel_deck_drops_a_drawn_core():
    bench = bench_module()

    lines = bench.resolve(Path("benches/model/channel.sp"), ROOT, {"vga_core"})

    assert not any(line.lower().startswith(".subckt vga_core") for line in lines)
    assert any(line.lower().startswith(".subckt vga_analog") for line in lines)
    assert not any("XWSP" in line for line in lines)


# CELLS TURNED OFF

def test_cells_off_known_answer():
    model = synthetic()
    quad = 1j * OMEGA * 0.1e-12 * np.eye(2)
    model = dataclasses.replace(model, y_straight=quad, y_crossed=quad)

    # 2N quads of 0.1 pF on each node instead of 16
    for code in (1, 4, 8):
        admittance = 1 / RESISTANCE + 1j * OMEGA * (CAPACITANCE + 2 * code * 0.1e-12)
        expected = BUFFER * 2 * 2 * code * GM / admittance
        gain = model.cells_off_gain(code, model.y_load, model.y_buffer, model.a_buffer)
        assert abs(gain - expected) < 1e-9 * abs(expected)
    assert model.cells_off_gain(8, model.y_load, model.y_buffer, model.a_buffer) == pytest.approx(model.gain(8))
    assert model.phase_deg(1) == pytest.approx(model.phase_deg(8), abs=1e-9)
