import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reechogain.settling import (COLUMNS, CodeStep, StepRecord, measure_code_step, measure_overload,
                                 read_step_record, tone_vector_error_pct)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 5e6
INPUT = 0.025  # differential peak
UNIT_GAIN = cmath.exp(-1j * math.radians(17.0))  # a cell's gain, lagging as the channel does
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# SYNTHETIC RECORDS

def uneven_time(stop, seed):
    steps = np.random.default_rng(seed).uniform(0.2e-9, 1e-9, int(stop / 0.2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, gain, amplitude=INPUT):
    """vout of a gain on a sine input of the given amplitude, with the input itself."""
    angle = 2 * np.pi * FREQUENCY * time
    return amplitude * np.sin(angle), (gain * amplitude * np.exp(1j * angle)).imag


def step_record(before=4, after=5, change=1.21e-6, kick=1e-3, tau=20e-9, stop=2.8e-6, gain_after=None,
                seed=7) -> StepRecord:
    """One code step at `change`, with a decaying kick on the output from that instant."""
    time = uneven_time(stop, seed)
    gain = np.where(time < change, before * UNIT_GAIN, after * UNIT_GAIN if gain_after is None else gain_after)
    vin, vout = tone(time, gain)
    since = np.clip(time - change, 0, None)
    vout = vout + np.where(time >= change, kick * np.exp(-since / tau), 0)
    code = np.interp(time, [0, change - 0.5e-9, change + 0.5e-9, stop], [before, before, after, after])
    return StepRecord(time=time, vin=vin, vout=vout, vcm=np.full_like(time, 0.45), code=code,
                      envelope=np.ones_like(time))


def overload_record(gain_back=600e-9, phase_back=300e-9, gain_error=0.5, phase_error_deg=1.0, burst=20.0,
                    dip=-0.2, bump=0.05, phase=-17.0, stop=3.7e-6, seed=11) -> StepRecord:
    """A burst from 1.2 to 1.7 us. After it the gain is off by gain_error until gain_back and the phase by
    phase_error_deg until phase_back, both counted from the burst's end. The common mode dips during the
    burst and bumps up for 100 ns after it."""
    time = uneven_time(stop, seed)
    start, end = 1.2e-6, 1.7e-6
    envelope = np.interp(time, [0, start, start + 1e-9, end, end + 1e-9, stop], [1, 1, burst, burst, 1, 1])
    gain = 8 * cmath.exp(1j * math.radians(phase))
    since = time - end
    magnitude = np.where((since > 0) & (since < gain_back), 1 + gain_error, 1.0)
    shift = np.where((since > 0) & (since < phase_back), math.radians(phase_error_deg), 0.0)
    angle = 2 * np.pi * FREQUENCY * time
    vin = envelope * INPUT * np.sin(angle)
    vout = np.clip(np.abs(gain) * magnitude * envelope * INPUT * np.sin(angle + np.angle(gain) + shift),
                   -0.76, 0.76)
    vcm = (0.45 + np.where((time > start) & (time < end), dip, 0)
           + np.where((since > 0) & (since < 100e-9), bump, 0))
    return StepRecord(time=time, vin=vin, vout=vout, vcm=vcm, code=np.full_like(time, 8.0), envelope=envelope)


def write_record(path, record):
    table = np.column_stack([getattr(record, name) for name in COLUMNS])
    np.savetxt(path, table, fmt="%.16e", header=" ".join(COLUMNS), comments=" ")
    return path


# CODE STEP

def test_step_known_answer():
    step = measure_code_step(step_record())

    # a 1 mV kick falling with 20 ns against 0.1 % of 5 x 25 mV
    assert step.settle == pytest.approx(20e-9 * math.log(1e-3 / (1e-3 * 5 * INPUT)), abs=1.1e-9)
    assert step.glitch == pytest.approx(1e-3, rel=0.01)
    assert (step.before, step.after) == (4, 5)
    assert step.change == pytest.approx(1.21e-6, abs=1e-12)
    assert step.gain_before == pytest.approx(4 * UNIT_GAIN, rel=1e-4)
    assert step.gain_after == pytest.approx(5 * UNIT_GAIN, rel=1e-4)


def test_step_settling_scales_with_the_tail():
    short = measure_code_step(step_record(tau=20e-9)).settle
    long = measure_code_step(step_record(tau=40e-9)).settle

    assert long == pytest.approx(2 * short, abs=2e-9)


def test_step_kick_of_either_sign():
    positive = measure_code_step(step_record(kick=1e-3))
    negative = measure_code_step(step_record(kick=-1e-3))

    assert negative.settle == pytest.approx(positive.settle, abs=1.1e-9)
    assert negative.glitch == pytest.approx(positive.glitch, rel=0.01)


def test_step_band_is_relative_to_the_amplitude_after():
    # at a quarter of the amplitude the same kick needs ln(4) tails more
    full = measure_code_step(step_record(before=4, after=5)).settle
    quarter = measure_code_step(step_record(before=1, after=2, gain_after=1.25 * UNIT_GAIN)).settle

    assert quarter - full == pytest.approx(20e-9 * math.log(4), abs=2.2e-9)


def test_step_without_kick_settles_at_once():
    step = measure_code_step(step_record(kick=0))

    assert step.settle == 0
    assert step.glitch < 1e-6


@pytest.mark.parametrize("record, message", [
    (step_record(kick=1e-2, tau=1e-6), "inside the static fit"),
    (step_record(change=2.5e-6), "too soon"),
    (step_record(before=0, after=1), "muted"),
])
def test_step_faults(record, message):
    with pytest.raises(ValueError, match=message):
        measure_code_step(record)


def test_step_two_changes():
    record = step_record()
    code = np.where(record.time > 2.0e-6, 6.0, record.code)
    twice = StepRecord(time=record.time, vin=record.vin, vout=record.vout, vcm=record.vcm, code=code,
                       envelope=record.envelope)
    with pytest.raises(ValueError, match="one code change"):
        measure_code_step(twice)


# TONE VECTOR ERROR

def code_step(before, after, error_before=0.0, error_after=0.0):
    return CodeStep(before, after, 1.21e-6, before * (1 - error_before), after * (1 - error_after), 0.0, 0.0)


@pytest.mark.parametrize("error_1, error_2, worst, code", [(4e-3, 1e-3, 0.4, 1), (1e-3, 4e-3, 0.4, 2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_tone_vector_error_picks_worst(error_1, error_2, worst, code, reverse):
    steps = [code_step(1, 2, error_1, error_2), code_step(7, 8)]
    if reverse:
        steps.reverse()

    value, found = tone_vector_error_pct(steps)

    assert value == pytest.approx(worst, abs=1e-9)
    assert found == code


def test_tone_vector_error_is_relative_to_the_top_code():
    value, code = tone_vector_error_pct([code_step(1, 2), code_step(7, 8, error_after=4.5e-3)])

    assert value == pytest.approx(100 * (1 / (1 - 4.5e-3) - 1), rel=1e-6)
    assert code in (1, 2, 7)


@pytest.mark.parametrize("steps, message", [
    ([code_step(1, 2), code_step(4, 5)], "no step reaches code 8"),
    ([code_step(8, 8)], "every step is at code 8"),
])
def test_tone_vector_error_faults(steps, message):
    with pytest.raises(ValueError, match=message):
        tone_vector_error_pct(steps)


# OVERLOAD

@pytest.mark.parametrize("gain_back, phase_back", [(600e-9, 300e-9), (300e-9, 600e-9)])
def test_overload_takes_the_later_of_gain_and_phase(gain_back, phase_back):
    overload = measure_overload(overload_record(gain_back=gain_back, phase_back=phase_back))

    # A window that overlaps the last few nanoseconds of the error can already be within the bands.
    assert 600e-9 - 10e-9 <= overload.recovery + (overload.end - 1.7e-6) <= 600e-9 + 1e-9
    assert overload.start == pytest.approx(1.2e-6, abs=1e-9)
    assert overload.end == pytest.approx(1.7e-6, abs=1e-9)


@pytest.mark.parametrize("gain_error, phase_error_deg, back", [
    (0.005, 0.0, True), (0.02, 0.0, False),
    # 0.1 deg is within 0.1 % of a period but not within 0.1 % of 17 deg
    (0.0, 0.01, True), (0.0, 0.1, False),
])
def test_overload_bands(gain_error, phase_error_deg, back):
    # an error that lasts to the end of the record
    record = overload_record(gain_back=10e-6, phase_back=10e-6, gain_error=gain_error,
                             phase_error_deg=phase_error_deg)
    if back:
        assert measure_overload(record).recovery < 5e-9
    else:
        with pytest.raises(ValueError, match="not back"):
            measure_overload(record)


@pytest.mark.parametrize("dip, bump, excursion", [(-0.2, 0.05, -0.2), (-0.05, 0.2, 0.2)])
def test_overload_common_mode(dip, bump, excursion):
    overload = measure_overload(overload_record(dip=dip, bump=bump))

    assert overload.common_mode == pytest.approx(0.45, abs=1e-9)
    assert overload.excursion == pytest.approx(excursion, abs=1e-9)


@pytest.mark.parametrize("record, message", [
    (overload_record(burst=1.0), "no burst"),
    (overload_record(gain_back=2.5e-6), "not back"),
    (overload_record(phase=0.0), "phase before the burst is zero"),
])
def test_overload_faults(record, message):
    with pytest.raises(ValueError, match=message):
        measure_overload(record)


def test_overload_two_bursts():
    record = overload_record()
    envelope = np.where((record.time > 2.6e-6) & (record.time < 2.8e-6), 20.0, record.envelope)
    twice = StepRecord(time=record.time, vin=record.vin, vout=record.vout, vcm=record.vcm, code=record.code,
                       envelope=envelope)
    with pytest.raises(ValueError, match="one burst"):
        measure_overload(twice)


# RECORD FILE

def test_read_back(tmp_path):
    record = step_record()
    back = read_step_record(write_record(tmp_path / "step.txt", record))

    assert np.allclose(back.vout, record.vout, rtol=1e-12, atol=0)
    assert measure_code_step(back).settle == pytest.approx(measure_code_step(record).settle, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("steps/missing_envelope.txt", "missing column envelope"),
    ("steps/garbled_row.txt", "not a row of numbers"),
    ("steps/time_backwards.txt", "time does not increase"),
    ("empty.txt", "empty record"),
])
def test_bad_file(case, message):
    with pytest.raises(ValueError, match=message):
        read_step_record(CASES / case)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_step_record(tmp_path / "absent.txt")


# POST SCRIPT

def write_bench_folder(folder, compression_8=4.5e-3, log=None):
    write_record(folder / "step_1.txt", step_record(before=1, after=2))
    write_record(folder / "step_7.txt",
                 step_record(before=7, after=8, gain_after=8 * UNIT_GAIN * (1 - compression_8)))
    write_record(folder / "overload.txt", overload_record())
    gain_8 = 20 * math.log10(8)
    (folder / "run.log").write_text(log if log is not None else
                                    "Circuit: steps\n"
                                    "ac_gain_db_1 = 0\nac_phase_deg_1 = -17\n"
                                    f"ac_gain_db_8 = {gain_8:.9f}\nac_phase_deg_8 = -17\n")


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "steps_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return dict(FIGURE.match(line).groups() for line in stdout.splitlines() if FIGURE.match(line))


def test_post_prints_figures(tmp_path):
    write_bench_folder(tmp_path)

    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in figures(result.stdout).items()}
    assert found["compression_pct_8"] == pytest.approx(0.45, abs=1e-3)
    assert found["compression_pct_1"] == pytest.approx(0, abs=1e-3)
    assert found["compression_phase_deg_8"] == pytest.approx(0, abs=1e-3)
    assert found["tone_vector_error_pct"] == pytest.approx(100 * (1 / (1 - 4.5e-3) - 1), abs=1e-3)
    assert found["settle_ns"] == max(found["settle_1_2_ns"], found["settle_7_8_ns"])
    assert found["settle_1_2_ns"] == pytest.approx(20 * math.log(1e-3 / (1e-3 * 2 * INPUT)), abs=1.1)
    assert found["overload_recovery_ns"] == pytest.approx(600, abs=10)
    assert found["overload_cm_mv"] == pytest.approx(-200, abs=0.1)


@pytest.mark.parametrize("setup", ["no folder", "no overload record", "no small-signal gain", "garbled gain"])
def test_post_fails(tmp_path, setup):
    folder = tmp_path
    if setup == "no folder":
        folder = None
    elif setup == "no overload record":
        write_bench_folder(tmp_path)
        (tmp_path / "overload.txt").unlink()
    elif setup == "no small-signal gain":
        write_bench_folder(tmp_path, log="ac_gain_db_1 = 0\nac_phase_deg_1 = -17\nac_gain_db_8 = 18\n")
    else:
        write_bench_folder(tmp_path, log="ac_gain_db_1 = 0\nac_phase_deg_1 = -17\nac_gain_db_8 = nan\n"
                                         "ac_phase_deg_8 = -17\n")

    result = run_post(folder)

    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert result.stderr.strip()
