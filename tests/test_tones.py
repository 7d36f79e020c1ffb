"""Tone fit and residual check"""

import numpy as np
import pytest

from measure import MeasureError, tones

TONES = np.array([2.44e9, 5.25e9])


def uneven_time(stop=60e-9, largest=4e-12, seed=11):
    steps = np.random.default_rng(seed).uniform(largest / 4, largest, int(2 * stop / largest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.concatenate([time[time < stop], [stop]])


def two_tones(time):
    return 0.1 + 0.3 * np.cos(2 * np.pi * TONES[0] * time + 0.5) + 0.02 * np.cos(2 * np.pi * TONES[1] * time - 1.2)


def test_fit_recovers_known_amplitudes_and_phases_on_uneven_steps():
    time = uneven_time()
    fit = tones.fit_tones(time, two_tones(time), TONES, 20e-9, 60e-9)
    assert fit.amplitudes == pytest.approx([0.3, 0.02], rel=2e-3)
    assert fit.phases == pytest.approx([0.5, -1.2], abs=2e-3)
    assert fit.offset == pytest.approx(0.1, abs=1e-4)
    assert tones.check_residual(fit) > 40


def test_residual_of_an_unknown_tone_voids_the_run():
    time = uneven_time()
    signal = two_tones(time) + 0.005 * np.cos(2 * np.pi * 3.7e9 * time)
    fit = tones.fit_tones(time, signal, TONES, 20e-9, 60e-9)
    assert fit.residual_rms == pytest.approx(0.005 / np.sqrt(2), rel=0.02)
    with pytest.raises(MeasureError, match="void"):
        tones.check_residual(fit)


def test_small_residual_passes_with_its_margin():
    time = uneven_time()
    signal = two_tones(time) + 0.001 * np.cos(2 * np.pi * 3.7e9 * time)
    margin = tones.check_residual(tones.fit_tones(time, signal, TONES, 20e-9, 60e-9))
    assert margin == pytest.approx(20 * np.log10(0.02 / 0.001), abs=0.3)


def test_fit_refuses_coarse_steps_window_outside_and_close_tones():
    coarse = np.linspace(0, 60e-9, 3001)
    with pytest.raises(MeasureError, match="step"):
        tones.fit_tones(coarse, two_tones(coarse), TONES, 20e-9, 60e-9)
    time = uneven_time()
    with pytest.raises(MeasureError, match="outside"):
        tones.fit_tones(time, two_tones(time), TONES, 20e-9, 70e-9)
    with pytest.raises(MeasureError, match="separate"):
        tones.fit_tones(time, two_tones(time), [2.44e9, 2.44001e9], 20e-9, 60e-9)
    with pytest.raises(MeasureError):
        tones.fit_tones(time, two_tones(time), TONES, 20e-9, 60e-9, points_per_period=10)
