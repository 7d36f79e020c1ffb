"""Ring-down after a current kick"""

import numpy as np
import pytest

from measure import MeasureError, ringdown

TIME = np.arange(-12e-9, 40e-9 + 1e-15, 5e-12)
AFTER = TIME >= 0


def decay(time_constant=0.85e-9, amplitude=0.1, frequency=2.44e9):
    return np.where(AFTER, amplitude * np.exp(-TIME / time_constant) * np.cos(2 * np.pi * frequency * TIME), 0.0)


def settles(signal):
    """Run every ring-down check on a kick at t = 0 and return the figure."""
    peaks = ringdown.window_peaks(TIME, signal, 0.0)
    floor = ringdown.settling_floor(peaks)
    ringdown.check_quiet(ringdown.quiet_before(TIME, signal, 0.0), floor)
    ringdown.check_settling(peaks, floor)
    return ringdown.ringdown_db(peaks)


def test_clean_decay_passes():
    assert settles(decay()) > 100


def test_figure_of_a_slow_decay_on_an_offset():
    signal = 0.6 + decay(time_constant=10e-9)
    peaks = ringdown.window_peaks(TIME, signal, 0.0)
    assert peaks[1] / peaks[0] == pytest.approx(np.exp(-1), rel=0.01)
    # the last peak falls a little after 30 ns, where the cosine is not at its crest
    assert settles(signal) == pytest.approx(20 * np.log10(np.exp(3)), abs=0.3)


def test_mode_still_growing_is_refused():
    growing = np.where(AFTER, 1e-3 * np.exp(TIME / 10e-9) * np.sin(2 * np.pi * 0.9e9 * TIME), 0.0)
    signal = decay() + growing
    peaks = ringdown.window_peaks(TIME, signal, 0.0)
    # first-to-last alone would pass it
    assert ringdown.ringdown_db(peaks) == pytest.approx(5.25, abs=0.3)
    with pytest.raises(MeasureError, match="not settling"):
        ringdown.check_settling(peaks, ringdown.settling_floor(peaks))


def test_limit_cycle_is_refused():
    cycle = np.where(AFTER, 5e-3 * np.sin(2 * np.pi * 2.44e9 * TIME), 0.0)
    with pytest.raises(MeasureError, match="not settling"):
        settles(decay() + cycle)


def test_noise_before_the_kick_is_refused():
    noise = np.where(AFTER, 0.0, 1e-3 * np.random.default_rng(5).standard_normal(TIME.size))
    with pytest.raises(MeasureError, match="not quiet"):
        settles(decay() + noise)


def test_floor_is_the_larger_of_its_two_terms():
    assert ringdown.settling_floor(np.array([0.1, 0.0, 0.0, 0.0])) == pytest.approx(1e-4)
    assert ringdown.settling_floor(np.array([1e-3, 0.0, 0.0, 0.0])) == pytest.approx(10e-6)


def test_peaks_below_floor_pass_and_a_rise_above_it_fails():
    ringdown.check_settling(np.array([0.1, 1e-3, 5e-5, 8e-5]), 1e-4)
    with pytest.raises(MeasureError, match="not settling"):
        ringdown.check_settling(np.array([0.1, 1e-3, 5e-4, 6e-4]), 1e-4)


def test_kick_that_never_arrived_and_short_run_are_refused():
    with pytest.raises(MeasureError, match="did not reach"):
        ringdown.check_settling(np.array([5e-6, 1e-6, 1e-7, 1e-8]), 10e-6)
    with pytest.raises(MeasureError, match="cover"):
        ringdown.window_peaks(TIME, decay(), 5e-9)
    with pytest.raises(MeasureError):
        ringdown.ringdown_db(np.array([0.1, 0.0]))


def test_untouched_response_must_stay_under_the_floor():
    quiet = np.zeros(TIME.size)
    assert ringdown.check_response(TIME, quiet + 1e-7 * np.where(AFTER, 1, 0), 0.0, kicked=False).max() < 1e-5
    creeping = np.where(AFTER, 1e-6 * np.exp(TIME / 8e-9) * np.sin(2 * np.pi * 1e9 * TIME), 0.0)
    with pytest.raises(MeasureError, match="rose to"):
        ringdown.check_response(TIME, creeping, 0.0, kicked=False)


def test_kicked_response_runs_every_check():
    assert ringdown.check_response(TIME, decay(), 0.0, kicked=True)[0] == pytest.approx(0.1, rel=1e-3)
    growing = np.where(AFTER, 1e-3 * np.exp(TIME / 10e-9) * np.sin(2 * np.pi * 0.9e9 * TIME), 0.0)
    with pytest.raises(MeasureError, match="not settling"):
        ringdown.check_response(TIME, decay() + growing, 0.0, kicked=True)


def test_drop_into_rounding_counts_at_the_floor():
    peaks = np.array([0.1, 1e-9, 0.0, 0.0])
    assert ringdown.ringdown_db(peaks, ringdown.settling_floor(peaks)) == pytest.approx(60.0)
    with pytest.raises(MeasureError, match="zero peak"):
        ringdown.ringdown_db(peaks)


def test_settling_failures_are_told_apart_from_bad_input():
    growing = np.where(AFTER, 1e-3 * np.exp(TIME / 10e-9) * np.sin(2 * np.pi * 0.9e9 * TIME), 0.0)
    with pytest.raises(ringdown.NotSettled):
        ringdown.check_response(TIME, decay() + growing, 0.0, kicked=True)
    with pytest.raises(MeasureError) as short_run:
        ringdown.check_response(TIME, decay(), 5e-9, kicked=True)
    assert not isinstance(short_run.value, ringdown.NotSettled)
