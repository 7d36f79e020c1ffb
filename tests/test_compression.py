"""Power steps and the 1 dB compression pick"""

import numpy as np
import pytest

from measure import MeasureError, compression

LEVELS = np.array([-40.0] + list(range(-30, -7)))


def test_one_db_point_interpolates_between_its_steps():
    # flat, a small expansion, then 0.4 dB down at -24 dBm and 1.6 dB at -23 dBm
    drop = np.zeros(LEVELS.size)
    drop[LEVELS == -26] = -0.1
    drop[LEVELS == -25] = 0.1
    drop[LEVELS == -24] = 0.4
    drop[LEVELS >= -23] = 1.6 + 0.8 * (LEVELS[LEVELS >= -23] + 23)
    point = compression.one_db_point(LEVELS, 20.0 - drop)
    assert point.small_signal_db == pytest.approx(20.0)
    assert point.input_dbm == pytest.approx(-23.5, abs=1e-9)
    assert LEVELS[point.index] == -23


def test_one_db_point_on_a_step_and_from_the_lowest_step():
    # the lowest step reads 0.5 dB above the rest, and -15 dBm falls exactly 1 dB under it
    gains = np.full(LEVELS.size, 18.0)
    gains[0] = 18.5
    gains[LEVELS >= -15] -= 0.5 + (LEVELS[LEVELS >= -15] + 15)
    point = compression.one_db_point(LEVELS, gains)
    assert point.small_signal_db == pytest.approx(18.5)
    assert point.input_dbm == pytest.approx(-15.0, abs=1e-9)
    assert LEVELS[point.index] == -15


def test_sweep_that_never_compresses_fails():
    gains = 20.0 - 0.999 * (LEVELS - LEVELS[0]) / (LEVELS[-1] - LEVELS[0])
    with pytest.raises(MeasureError, match="no compression point"):
        compression.one_db_point(LEVELS, gains)


def test_one_db_point_refuses_garbled_tables():
    with pytest.raises(MeasureError):
        compression.one_db_point(LEVELS[::-1], np.linspace(20, 10, LEVELS.size))
    with pytest.raises(MeasureError):
        compression.one_db_point(LEVELS, np.full(LEVELS.size - 1, 20.0))
    gains = np.full(LEVELS.size, 20.0)
    gains[3] = np.nan
    with pytest.raises(MeasureError):
        compression.one_db_point(LEVELS, gains)


def test_steps_finds_plateaus_between_ramps():
    # three plateaus of 20, 9 and 19 ns on uneven points, joined by 1 ns ramps
    corners_time = [0, 20e-9, 21e-9, 30e-9, 31e-9, 50e-9]
    corners_level = [-40, -40, -30, -30, -29, -29]
    time = np.unique(np.concatenate([np.cumsum(np.random.default_rng(3).uniform(5e-12, 20e-12, 4000)),
                                     corners_time]))
    time = time[time <= 50e-9]
    level = np.interp(time, corners_time, corners_level)
    found = compression.steps(time, level, 10e-9)
    assert [step.level for step in found] == [-40, -29]
    assert found[0].start == 0 and found[0].stop == pytest.approx(20e-9)
    assert found[1].start == pytest.approx(31e-9) and found[1].stop == pytest.approx(50e-9)
    with pytest.raises(MeasureError, match="no plateau"):
        compression.steps(time, level, 25e-9)


def test_available_power_of_the_bench_source():
    assert compression.available_dbm(0.0710) == pytest.approx(-22.0, abs=0.01)
    assert compression.available_dbm(0.1420) == pytest.approx(-16.0, abs=0.03)
    assert compression.available_dbm(0.0710, resistance=50) == pytest.approx(-19.0, abs=0.03)
    with pytest.raises(MeasureError):
        compression.available_dbm(0.0)


def test_peak_emf_inverts_available_power():
    assert compression.peak_emf(-22.0) == pytest.approx(0.0710, abs=1e-4)
    assert compression.available_dbm(compression.peak_emf(-13.3)) == pytest.approx(-13.3)


def test_sweep_that_expands_before_it_compresses_fails():
    levels = np.arange(-40.0, -10.0, 1.0)
    gains = np.where(levels < -20, 20.0 + 0.1 * (levels + 40), 18.0)
    with pytest.raises(MeasureError, match="expands"):
        compression.one_db_point(levels, gains)
