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


def settling_run(constant, stop=130e-9, start=10e-9, drift=0.0, drifting=0, extra=0.0):
    """Two tones through gains that rise from 0.1 to 10 and 1 at start with one time constant.

    drift adds a share per second over the last 20 ns to the tone drifting, extra a tone that the
    fit does not know. The steps are 9 ps and the last sample sits at stop.
    """
    time = np.append(np.arange(0, stop - 1e-12, 9e-12), stop)
    rise = np.where(time < start, 0.0, 1 - np.exp(-np.clip(time - start, 0, None) / constant))
    gains = [0.1 + 9.9 * rise, 0.1 + 0.9 * rise]
    gains[drifting] = gains[drifting] * (1 + drift * np.clip(time - (stop - 20e-9), 0, None))
    carriers = [np.cos(2 * np.pi * frequency * time) for frequency in TONES]
    emf = 1e-3 * (carriers[0] + carriers[1])
    output = 1e-3 * (gains[0] * carriers[0] + gains[1] * carriers[1]) + extra * np.cos(2 * np.pi * 3.7e9 * time)
    return time, emf, output


def window_settling(constant, floor, final, window):
    """Time from start until the mean of floor + (final - floor)(1 - exp(-t / constant)) over a
    window ending at t comes within 0.5 dB of final."""
    spread = (final - floor) * constant * (np.exp(window / constant) - 1) / window
    return constant * np.log(spread / (final * (1 - 10 ** (-0.5 / 20))))


@pytest.mark.parametrize("constant", [8e-9, 15e-9])
def test_band_settling_times_a_known_rise(constant):
    print(f"band settling of a {constant * 1e9:g} ns rise from 10 ns")
    result = tones.band_settling(*settling_run(constant), TONES, 0, 10e-9, 130e-9)
    assert result.settled and result.reason == ""
    assert result.gains == pytest.approx([20.0, 0.0], abs=0.01)
    assert abs(result.drift) < 0.01 and result.residual_margin > 40
    # the crossing is interpolated between window ends 2 ns apart
    expected = window_settling(constant, 0.1, 10.0, tones.WINDOW_SECONDS)
    assert result.seconds == pytest.approx(expected, abs=0.3e-9)


def test_band_settling_of_the_other_tone_reads_its_own_rise():
    result = tones.band_settling(*settling_run(8e-9), TONES, 1, 10e-9, 130e-9)
    assert result.settled
    assert result.seconds == pytest.approx(window_settling(8e-9, 0.1, 1.0, tones.WINDOW_SECONDS), abs=0.3e-9)


def test_band_settling_ends_its_last_window_at_stop():
    # 119 ns from start is not a whole number of 2 ns windows, and stop is the run's last sample
    print("band settling up to the run's last sample, 119 ns after start")
    time, emf, output = settling_run(8e-9, stop=129e-9)
    result = tones.band_settling(time, emf, output, TONES, 0, 10e-9, float(time[-1]))
    assert result.settled


def test_band_settling_of_a_drifting_window_is_a_lower_bound():
    print("a settled window that drifts gives the run's length after start")
    result = tones.band_settling(*settling_run(8e-9, drift=1.5e6), TONES, 0, 10e-9, 130e-9)
    assert not result.settled
    assert result.seconds == pytest.approx(120e-9)
    assert result.drift > 0.1 and "drifts" in result.reason


def test_band_settling_still_outside_at_stop_is_a_lower_bound():
    # the smaller tone rises by a quarter over the settled window, which a looser drift rule lets through
    print("a gain still rising at stop gives the run's length after start")
    run = settling_run(8e-9, drift=1.25e7, drifting=1)
    result = tones.band_settling(*run, TONES, 1, 10e-9, 130e-9, drift_db=10.0)
    assert not result.settled
    assert result.seconds == pytest.approx(120e-9)
    assert "still outside" in result.reason


def test_band_settling_refuses_a_void_run_and_bad_arguments():
    with pytest.raises(MeasureError, match="void"):
        tones.band_settling(*settling_run(8e-9, extra=1e-3), TONES, 0, 10e-9, 130e-9)
    run = settling_run(8e-9)
    with pytest.raises(MeasureError, match="selected"):
        tones.band_settling(*run, TONES, 2, 10e-9, 130e-9)
    with pytest.raises(MeasureError, match="before the start"):
        tones.band_settling(*run, TONES, 0, 120e-9, 130e-9)
    with pytest.raises(MeasureError, match="outside"):
        tones.band_settling(*run, TONES, 0, 10e-9, 140e-9)
