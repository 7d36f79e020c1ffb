"""Input power and 1 dB compression"""

import numpy as np
import pytest

from measure import MeasureError, compression


def test_available_power_of_the_bench_tone():
    print("-22 dBm into 100 ohm is 71.0 mV peak of EMF")
    assert compression.available_dbm(0.0710) == pytest.approx(-22.0, abs=0.01)
    assert compression.peak_emf(-22.0) == pytest.approx(0.0710, abs=1e-4)
    assert compression.available_dbm(compression.peak_emf(-13.3)) == pytest.approx(-13.3)


def test_p1db_of_a_known_curve():
    print("gain falls 0.2 dB a dB from -20 dBm, so 1 dB down at -15 dBm")
    power = np.arange(-40.0, -5.0, 1.0)
    gain = 20.0 - 0.2 * np.clip(power + 20.0, 0.0, None)
    assert compression.input_p1db(power, gain) == pytest.approx(-15.0)


def test_p1db_interpolates_between_steps():
    power = np.array([-40.0, -20.0, -18.0, -16.0])
    gain = np.array([20.0, 19.8, 19.4, 18.6])
    assert compression.input_p1db(power, gain) == pytest.approx(-17.0)


def test_sweep_that_never_compresses_fails():
    power = np.arange(-40.0, -10.0, 1.0)
    with pytest.raises(MeasureError, match="never 1 dB"):
        compression.input_p1db(power, np.full(power.size, 20.0) - 0.01 * (power + 40))


def test_expanding_sweep_fails():
    power = np.arange(-40.0, -10.0, 1.0)
    gain = 20.0 + 0.1 * (power + 40)
    with pytest.raises(MeasureError, match="expands"):
        compression.input_p1db(power, gain)


def test_unsorted_or_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        compression.input_p1db([-40.0, -20.0, -30.0], [20.0, 19.0, 18.0])
    with pytest.raises(MeasureError):
        compression.input_p1db([-40.0, -30.0, -20.0], [20.0, np.nan, 18.0])
    with pytest.raises(MeasureError):
        compression.input_p1db([-40.0, -30.0, -20.0], [20.0, 19.0])
