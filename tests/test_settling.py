"""Settling time"""

import numpy as np
import pytest

from measure import MeasureError, settling

TIME = np.linspace(0, 400e-9, 40001)


def rise(time_constant, start=50e-9, final=0.6):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / time_constant)))


@pytest.mark.parametrize("time_constant", [20e-9, 60e-9])
def test_exponential_settles_in_three_time_constants(time_constant):
    seconds, settled = settling.settling_time(TIME, rise(time_constant), 50e-9, 0.6, 0.05 * 0.6)
    assert settled
    assert seconds == pytest.approx(time_constant * np.log(20), rel=1e-3)


def test_falling_exponential_and_late_excursion():
    falling = 0.6 - rise(20e-9)
    seconds, _ = settling.settling_time(TIME, falling, 50e-9, 0.0, 0.03)
    assert seconds == pytest.approx(20e-9 * np.log(20), rel=1e-3)
    # a glitch at 300 ns moves the settling time to its end
    glitch = rise(20e-9) - 0.1 * ((TIME > 300e-9) & (TIME < 310e-9))
    seconds, settled = settling.settling_time(TIME, glitch, 50e-9, 0.6, 0.03)
    assert settled and seconds == pytest.approx(260e-9, abs=0.02e-9)


def test_unsettled_run_gives_a_lower_bound():
    seconds, settled = settling.settling_time(TIME, rise(200e-9), 50e-9, 0.6, 0.03)
    assert not settled
    assert seconds == pytest.approx(350e-9)


def test_already_settled_reads_zero():
    assert settling.settling_time(TIME, np.full(TIME.size, 0.6), 50e-9, 0.6, 0.03) == (0.0, True)


@pytest.mark.parametrize(
    "start, tolerance", [(-1e-9, 0.03), (400e-9, 0.03), (50e-9, 0.0), (50e-9, -0.01), (np.nan, 0.03)],
    ids=["before run", "at end", "zero tolerance", "negative tolerance", "nan start"],
)
def test_bad_arguments_fail(start, tolerance):
    with pytest.raises(MeasureError):
        settling.settling_time(TIME, rise(20e-9), start, 0.6, tolerance)


def test_bad_waveform_fails():
    with pytest.raises(MeasureError):
        settling.settling_time(TIME[::-1], rise(20e-9), 50e-9, 0.6, 0.03)
    with pytest.raises(MeasureError):
        settling.settling_time(TIME, rise(20e-9)[:-1], 50e-9, 0.6, 0.03)
