import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reechogain.dwell import (COLUMNS, Record, fit_floor_pct, gain_error_db, linear_record, measure_dwells,
                              pole_for_phase, ramp_dwells, read_record, restart_dwell, split_dwells,
                              vector_error_pct)
from reechogain.sinefit import fit_sine

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 5e6
INPUT = 0.02
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# SYNTHETIC RECORD

def ideal_gains():
    return {code: complex(code) for code in range(1, 9)}


def build_record(gains, restart_gain=None, ramp=range(1, 9), restart=True, stop=None, seed=3, max_step=6e-9):
    """Bench sequence with the given gain per code, on an uneven time grid."""
    segments = [(0, 0.3e-6)] + [(code, 1e-6) for code in ramp]
    if restart:
        segments += [(0, 0.5e-6)] + [(code, 50e-9) for code in range(1, 8)] + [(8, 1e-6)]
    codes = np.array([code for code, _ in segments])
    bounds = np.cumsum([0.0] + [length for _, length in segments])
    end = bounds[-1] if stop is None else stop

    steps = np.random.default_rng(seed).uniform(0.5e-9, max_step, int(end / 0.5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= end]

    # code edges 2 ns long
    edge_times = np.ravel([[bound - 1e-9, bound + 1e-9] for bound in bounds[1:-1]])
    edge_codes = np.ravel([[before, after] for before, after in zip(codes[:-1], codes[1:])])
    code = np.interp(time, np.concatenate([[0.0], edge_times, [bounds[-1]]]),
                     np.concatenate([[codes[0]], edge_codes, [codes[-1]]]))

    segment = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(segments) - 1)
    gain_of_segment = np.array([gains.get(code, 0) for code in codes], dtype=complex)
    if restart_gain is not None:
        gain_of_segment[-1] = restart_gain
    carrier = INPUT * np.exp(1j * (2 * np.pi * FREQUENCY * time + math.radians(10.0)))

    # Switching kicks after each code change and just before the next, which the
    # fit window must leave out.
    since = time - bounds[segment]
    until = bounds[np.minimum(segment + 1, len(segments))] - time
    kick = 0.3 * ((since < 290e-9) | (until < 10e-9))

    return Record(time=time, vin=carrier.real, vout=(gain_of_segment[segment] * carrier).real + kick + 1e-3,
                  code=code)


def write_record(path, record, order=COLUMNS):
    table = np.column_stack([getattr(record, name) for name in order])
    np.savetxt(path, table, fmt="%.8e", header=" ".join(order), comments=" ")
    return path


def with_error_db(gains, code, error_db):
    gains = dict(gains)
    gains[code] *= 10 ** (error_db / 20)
    return gains


# DWELLS

def test_split_finds_bench_sequence():
    dwells = split_dwells(build_record(ideal_gains()))

    assert [dwell.code for dwell in dwells] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 0, 8]
    assert dwells[1].start == pytest.approx(0.3e-6, abs=10e-9)
    assert dwells[8].length == pytest.approx(1e-6, abs=10e-9)
    assert dwells[9].length == pytest.approx(0.5e-6, abs=10e-9)


def test_min_length():
    record = build_record(ideal_gains())

    assert len([dwell for dwell in split_dwells(record, min_length=40e-9) if dwell.code == 5]) == 2
    assert len([dwell for dwell in split_dwells(record, min_length=1.1e-6) if dwell.code > 0]) == 0


def test_ideal_channel():
    dwells = measure_dwells(build_record(ideal_gains()))

    for dwell in dwells[1:9]:
        assert dwell.gain_db == pytest.approx(20 * math.log10(dwell.code), abs=1e-4)
        assert dwell.phase_deg == pytest.approx(0.0, abs=0.01)
    assert gain_error_db(dwells).value < 1e-4
    assert vector_error_pct(dwells).value < 1e-3


def test_phase_sign():
    gains = ideal_gains()
    gains[4] = cmath.rect(4, math.radians(-7.0))
    dwells = measure_dwells(build_record(gains))

    assert ramp_dwells(dwells)[3].phase_deg == pytest.approx(-7.0, abs=0.01)


@pytest.mark.parametrize("errors, worst_code", [
    ({3: 0.30, 6: -0.12}, 3),
    ({3: -0.12, 6: 0.30}, 6),
    ({2: -0.40, 7: 0.25}, 2),
    ({2: 0.25, 7: -0.40}, 7),
], ids=["worst first", "worst last", "negative worst first", "negative worst last"])
def test_gain_error_picks_worst(errors, worst_code):
    gains = ideal_gains()
    for code, error_db in errors.items():
        gains = with_error_db(gains, code, error_db)

    worst = gain_error_db(measure_dwells(build_record(gains)))

    assert worst.value == pytest.approx(max(abs(error) for error in errors.values()), abs=1e-3)
    assert worst.dwell.code == worst_code


def test_gain_error_is_absolute():
    gains = {code: gain * 1.1 * cmath.exp(1j * math.radians(30)) for code, gain in ideal_gains().items()}
    dwells = measure_dwells(build_record(gains))

    assert gain_error_db(dwells).value == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert vector_error_pct(dwells).value < 1e-3


@pytest.mark.parametrize("rotated, scaled", [(2, 5), (5, 2)], ids=["worst first", "worst last"])
def test_vector_error_picks_worst(rotated, scaled):
    gains = ideal_gains()
    gains[rotated] *= cmath.exp(1j * math.radians(1.0))
    gains[scaled] *= 1.005

    worst = vector_error_pct(measure_dwells(build_record(gains)))

    assert worst.value == pytest.approx(100 * 2 * math.sin(math.radians(0.5)), abs=2e-3)
    assert worst.dwell.code == rotated


def test_vector_error_counts_restart():
    gains = ideal_gains()
    gains[3] *= 1.01
    dwells = measure_dwells(build_record(gains, restart_gain=8 * 1.02))

    worst = vector_error_pct(dwells)

    assert worst.value == pytest.approx(2.0, abs=2e-3)
    assert worst.dwell is restart_dwell(dwells)
    assert worst.dwell.start > ramp_dwells(dwells)[-1].end
    assert gain_error_db(dwells).value == pytest.approx(20 * math.log10(1.01), abs=1e-3)


def test_vector_error_is_relative_to_ramp_top():
    gains = with_error_db(ideal_gains(), 8, 0.5)
    dwells = measure_dwells(build_record(gains, restart_gain=8))

    worst = vector_error_pct(dwells)

    assert worst.value == pytest.approx(100 * (1 - 10 ** (-0.5 / 20)), rel=1e-3)


# SEQUENCE FAULTS

@pytest.mark.parametrize("record, message", [
    (lambda: build_record(ideal_gains(), ramp=[1, 2, 3, 4, 6, 7, 8]), "no dwell at code 5"),
    (lambda: build_record(ideal_gains(), ramp=[1, 3, 2, 4, 5, 6, 7, 8]), "out of order"),
    (lambda: build_record(ideal_gains(), restart=False), "no reset"),
    (lambda: build_record(ideal_gains(), stop=9.0e-6), "no code 8 dwell after the reset"),
    (lambda: build_record(ideal_gains(), stop=4.6e-6), "no dwell at code 5, 6, 7, 8"),
], ids=["missing code", "out of order", "no restart", "cut after reset", "cut in ramp"])
@pytest.mark.parametrize("figure", [gain_error_db, vector_error_pct])
def test_sequence_faults(record, message, figure):
    with pytest.raises(ValueError, match=message):
        figure(measure_dwells(record()))


def test_missing_input_sine():
    record = build_record(ideal_gains())
    quiet = Record(time=record.time, vin=np.zeros_like(record.vin), vout=record.vout, code=record.code)

    with pytest.raises(ValueError, match="no 5 MHz sine"):
        measure_dwells(quiet)


def test_wrong_frequency():
    with pytest.raises(ValueError, match="sine"):
        measure_dwells(build_record(ideal_gains()), frequency=3.3e6)


# RECORD FILE

def test_read_back(tmp_path):
    record = build_record(ideal_gains())
    path = write_record(tmp_path / "channel.txt", record, order=("code", "vout", "time", "vin"))

    back = read_record(path)

    for name in COLUMNS:
        np.testing.assert_allclose(getattr(back, name), getattr(record, name), rtol=1e-7, atol=1e-15)
    assert gain_error_db(measure_dwells(back)).value < 1e-4


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "channel.txt")


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "short"),
    ("missing_vout.txt", "missing column vout"),
    ("no_header.txt", "header"),
    ("unparsable.txt", ":4: not a row of numbers"),
    ("short_row.txt", ":4: 3 fields"),
    ("nan_value.txt", "NaN"),
    ("time_backwards.txt", "time does not increase"),
    ("error_text.txt", "not a header"),
])
def test_bad_file(case, message):
    with pytest.raises(ValueError, match=message):
        read_record(CASES / case)


def test_binary_file(tmp_path):
    path = tmp_path / "channel.txt"
    path.write_bytes(bytes(range(256)))

    with pytest.raises(ValueError):
        read_record(path)


def test_code_out_of_range():
    record = build_record(ideal_gains())

    with pytest.raises(ValueError, match="code leaves"):
        Record(time=record.time, vin=record.vin, vout=record.vout, code=record.code * 2)


# LINEAR REFERENCE

def uneven_time(end, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2e-9, 2e-9, int(end / 0.2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def test_linear_record_step_response():
    time = uneven_time(200e-9)
    code = np.where(time < 50e-9, 1.0, 2.0)
    record = Record(time=time, vin=np.ones_like(time), vout=np.zeros_like(time), code=code)
    pole = 10e6
    tau = 1 / (2 * math.pi * pole)

    output = linear_record(record, pole).vout

    # The drive ramps between the two samples around the step, so the step is taken at their middle.
    start = np.flatnonzero(time >= 50e-9)[0]
    middle = (time[start - 1] + time[start]) / 2
    later = np.flatnonzero(time >= middle + tau)[0]
    assert output[start - 1] == pytest.approx(1.0, abs=1e-9)
    assert output[later] == pytest.approx(2 - math.exp(-(time[later] - middle) / tau), abs=1e-3)
    assert output[-1] == pytest.approx(2.0, abs=1e-4)


def test_linear_record_gain_and_phase():
    time = uneven_time(2e-6)
    vin = INPUT * np.cos(2 * np.pi * FREQUENCY * time)
    record = Record(time=time, vin=vin, vout=np.zeros_like(time), code=np.full_like(time, 8.0))

    output = linear_record(record, 10e6).vout

    settled = time >= 1e-6
    fit = fit_sine(time[settled], output[settled], FREQUENCY)
    assert fit.amplitude / INPUT == pytest.approx(8 / math.sqrt(1.25), rel=1e-3)
    assert fit.phase_deg == pytest.approx(-math.degrees(math.atan(0.5)), abs=0.01)


@pytest.mark.parametrize("phase, pole", [(-45.0, 5e6), (-math.degrees(math.atan(0.5)), 10e6)])
def test_pole_for_phase(phase, pole):
    assert pole_for_phase(phase) == pytest.approx(pole, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 10.0, -90.0, -120.0, float("nan")])
def test_pole_for_phase_rejects(phase):
    with pytest.raises(ValueError, match="single pole"):
        pole_for_phase(phase)


@pytest.mark.parametrize("pole", [0.0, -1e6, float("inf")])
def test_linear_record_rejects_pole(pole):
    with pytest.raises(ValueError, match="pole"):
        linear_record(build_record(ideal_gains()), pole)


def test_fit_floor_ignores_the_output():
    lagging = {code: code * cmath.exp(-1j * math.radians(17.0)) for code in range(1, 9)}
    clean = fit_floor_pct(build_record(lagging, max_step=1e-9))
    compressed = fit_floor_pct(build_record(with_error_db(lagging, 8, -0.04), max_step=1e-9))

    assert clean.value < 1e-3
    assert compressed.value == pytest.approx(clean.value, abs=1e-4)


def test_fit_floor_needs_a_lagging_top_dwell():
    leading = {code: code * cmath.exp(1j * math.radians(5.0)) for code in range(1, 9)}
    with pytest.raises(ValueError, match="single pole"):
        fit_floor_pct(build_record(leading))


# BENCH SCRIPTS

def run_post(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    return [FIGURE.match(line).groups() for line in stdout.splitlines() if FIGURE.match(line)]


def test_post_prints_figures(tmp_path):
    gains = with_error_db(ideal_gains(), 6, -0.3)
    write_record(tmp_path / "channel.txt", build_record(gains, restart_gain=8 * 1.02))

    result = run_post(signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert [name for name, _ in found] == ["gain_error_db", "vector_error_pct", "fit_floor_pct"]
    assert float(found[0][1]) == pytest.approx(0.3, abs=1e-3)
    assert float(found[1][1]) == pytest.approx(100 * (1 - 10 ** (-0.3 / 20)), abs=2e-3)
    assert float(found[2][1]) < 1e-3
    assert "# ramp code 6: 15.26 dB" in result.stdout
    assert "# restart code 8: 18.23 dB" in result.stdout


def test_post_takes_path(tmp_path):
    path = write_record(tmp_path / "other.txt", build_record(ideal_gains()))

    result = run_post(str(path), signoff_dir=tmp_path / "elsewhere")

    assert result.returncode == 0, result.stderr
    assert len(figures(result.stdout)) == 3


@pytest.mark.parametrize("setup", ["no folder", "no record", "garbled", "no restart"])
def test_post_fails(tmp_path, setup):
    folder = tmp_path
    if setup == "no folder":
        folder = None
    elif setup == "garbled":
        (tmp_path / "channel.txt").write_text((CASES / "unparsable.txt").read_text())
    elif setup == "no restart":
        write_record(tmp_path / "channel.txt", build_record(ideal_gains(), restart=False))

    result = run_post(signoff_dir=folder)

    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert result.stderr.strip()


def test_plot(tmp_path):
    image = pytest.importorskip("matplotlib.image")
    record = write_record(tmp_path / "channel.txt", build_record(ideal_gains()))
    picture = tmp_path / "channel.png"

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_channel.py"), str(record), str(picture)],
                            capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert image.imread(picture).shape[:2] == (400, 800)


def test_plot_fails_on_bad_record(tmp_path):
    pytest.importorskip("matplotlib")

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_channel.py"),
                             str(CASES / "missing_vout.txt"), str(tmp_path / "channel.png")],
                            capture_output=True, text=True, timeout=120)

    assert result.returncode != 0
    assert not (tmp_path / "channel.png").exists()
