import math

import numpy as np
import pytest

from reechogain.beamform import (CHANNELS, GAIN_SIGMA_DB, Scene, channel_gains, delay_and_sum, element_positions,
                                 frozen_pattern, ideal_gains, lateral_profile, main_lobe_error, peak_side_lobe_db,
                                 sample_mismatch)

LATERAL = np.arange(-5e-3, 5e-3 + 1e-9, 20e-6)


def scene():
    return Scene(positions=element_positions())


def dwell_middle(scene, code):
    # every element is at `code` here, whatever its focusing delay
    return scene.ramp_begin + (code - 0.5) * scene.ramp_step


def with_code(gains, code, factor):
    gains = np.array(gains, dtype=complex)
    gains[:, code] *= factor
    return gains


# KNOWN ANSWERS

def test_coherent_sum_at_the_target():
    view = scene()
    output = delay_and_sum(view, ideal_gains(8.0), view.target, view.axial_time)

    # code 5 at the echo peak on every channel, phase zero after alignment
    assert view.code(view.axial_time) == 5
    assert abs(output[0] - CHANNELS * 5.0) < 1e-9


@pytest.mark.parametrize("factor, gain_db, phase_deg", [
    (np.exp(1j * math.radians(2.0)), 0.0, 2.0),
    (np.exp(-1j * math.radians(2.0)), 0.0, -2.0),
    (2.0, 20 * math.log10(2), 0.0),
], ids=["phase", "phase sign", "scale"])
def test_main_lobe_error_in_a_dwell(factor, gain_db, phase_deg):
    view = scene()
    reference = ideal_gains(1.0)
    gains = with_code(reference, 3, factor)

    gain, phase = main_lobe_error(view, gains, reference, [dwell_middle(view, 3), dwell_middle(view, 4)])

    assert gain[0] == pytest.approx(gain_db, abs=1e-9)
    assert phase[0] == pytest.approx(phase_deg, abs=1e-9)
    assert gain[1] == pytest.approx(0.0, abs=1e-9)
    assert phase[1] == pytest.approx(0.0, abs=1e-9)


def test_code_changes_at_the_right_time():
    view = scene()
    changes = view.code_changes()

    assert len(changes) == 7
    assert view.code(changes[2] - 1e-12) == 3
    assert view.code(changes[2] + 1e-12) == 4
    assert view.code(view.ramp_begin - 1e-6) == 1
    assert view.code(changes[-1] + 1e-6) == 8


def test_uniform_array_side_lobe():
    # a uniform 32-element aperture, the first side lobe of its pattern is near -13.2 dB
    view = scene()
    pattern = frozen_pattern(view, ideal_gains(1.0), view.axial_time, LATERAL)

    assert peak_side_lobe_db(LATERAL, pattern) == pytest.approx(-13.2, abs=0.3)


def test_pulse_profile_peaks_on_the_target():
    view = scene()
    time = view.axial_time + np.arange(-1e-6, 1e-6, 20e-9)
    profile = lateral_profile(view, ideal_gains(1.0), LATERAL, time)

    assert abs(LATERAL[np.argmax(profile)]) < 1e-9
    assert -16 < peak_side_lobe_db(LATERAL, profile) < -10


# SIDE LOBES

@pytest.mark.parametrize("left, right", [(0.4, 0.2), (0.2, 0.4)], ids=["worst left", "worst right"])
def test_side_lobe_picks_the_larger(left, right):
    lateral = np.arange(-6, 7)
    profile = np.array([0.1, left, 0.1, 0.05, 0.3, 0.6, 1.0, 0.6, 0.3, 0.05, 0.1, right, 0.1])

    assert peak_side_lobe_db(lateral, profile) == pytest.approx(20 * math.log10(0.4), abs=1e-12)


@pytest.mark.parametrize("profile", [
    [0.2, 0.5, 1.0, 0.5, 0.2],
    [0.1, 0.5, 1.0, 0.5, math.nan],
    [0.1, 0.5, 1.0, 0.5],
], ids=["no null", "nan", "length"])
def test_side_lobe_bad_profile(profile):
    with pytest.raises(ValueError):
        peak_side_lobe_db(np.arange(5), profile)


# GAINS

def test_gain_table_shape_and_values():
    view = scene()
    with pytest.raises(ValueError, match="shape"):
        delay_and_sum(view, np.ones((CHANNELS, 8)), view.target, view.axial_time)
    with pytest.raises(ValueError, match="NaN"):
        delay_and_sum(view, with_code(np.ones((CHANNELS, 9)), 2, math.nan), view.target, view.axial_time)
    with pytest.raises(ValueError, match="every code"):
        channel_gains(np.ones(8), np.ones((CHANNELS, 9)))


def test_mismatch_draw():
    first = sample_mismatch(np.random.default_rng(7), channels=4000)
    again = sample_mismatch(np.random.default_rng(7), channels=4000)

    assert np.array_equal(first, again)
    assert np.all(first[:, 8] == first[:, 8].real)
    top_db = 20 * np.log10(np.abs(first[:, 8]))
    assert np.std(top_db) == pytest.approx(GAIN_SIGMA_DB, rel=0.05)
