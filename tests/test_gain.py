"""Gain, match and band worst-picks"""

import numpy as np
import pytest

from measure import MeasureError, gain

FREQUENCY = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9, 5.15e9, 5.25e9, 5.35e9])
LOW_BAND = (2.40e9, 2.48e9)
HIGH_BAND = (5.15e9, 5.35e9)


def test_gain_of_known_ratios():
    emf = np.array([1.0, 2.0, 0.5j])
    output = np.array([np.sqrt(10), -0.5, 0.5j * 20])
    assert gain.gain_db(output, emf) == pytest.approx([10.0, 20 * np.log10(0.25), 26.0206], abs=1e-4)


def test_s21_of_matched_6_db_pad():
    # a matched pad of voltage ratio 1/2 puts E / 4 on the load
    assert gain.s21_db(np.array([0.25]), np.array([1.0])) == pytest.approx([-6.0206], abs=1e-4)


@pytest.mark.parametrize(
    "load, expected",
    [(100.0, 20 * np.log10(1 / 3)), (50 + 50j, 20 * np.log10(50 / abs(100 + 50j))), (0.0, 0.0), (1e12, 0.0)],
    ids=["100 ohm", "50+j50 ohm", "short", "open"],
)
def test_s11_of_known_load(load, expected):
    emf = np.array([1.0, 2.0])
    voltage = emf * load / (load + 50)
    assert gain.s11_db(voltage, emf) == pytest.approx([expected, expected], abs=1e-6)


def test_s11_of_exact_match_has_no_decibel_value():
    with pytest.raises(MeasureError, match="zero"):
        gain.s11_db(np.array([0.5]), np.array([1.0]))


def test_gain_refuses_zero_emf_mismatched_lengths_and_nan():
    with pytest.raises(MeasureError):
        gain.gain_db(np.array([1.0]), np.array([0.0]))
    with pytest.raises(MeasureError):
        gain.gain_db(np.array([1.0, 2.0]), np.array([1.0]))
    with pytest.raises(MeasureError):
        gain.gain_db(np.array([np.nan]), np.array([1.0]))


@pytest.mark.parametrize("low_value, high_value", [(10.0, 14.0), (14.0, 10.0)], ids=["low first", "high first"])
def test_band_min_and_max_pick_the_worst_point_in_either_order(low_value, high_value):
    values = np.array([0.0, 12.0, low_value, high_value, 30.0, 0.0, 0.0, 0.0])
    assert gain.band_min(FREQUENCY, values, *LOW_BAND) == min(low_value, high_value)
    assert gain.band_max(FREQUENCY, values, *LOW_BAND) == max(low_value, high_value)


@pytest.mark.parametrize("low_value, high_value", [(10.0, 14.0), (14.0, 10.0)], ids=["first band worse", "second band worse"])
def test_worst_over_two_bands_in_either_order(low_value, high_value):
    values = np.array([99.0, 20.0, low_value, 20.0, -99.0, 20.0, high_value, 20.0])
    assert gain.bands_min(FREQUENCY, values, [LOW_BAND, HIGH_BAND]) == min(low_value, high_value)
    values = np.array([-99.0, 0.0, low_value, 0.0, 99.0, 0.0, high_value, 0.0])
    assert gain.bands_max(FREQUENCY, values, [LOW_BAND, HIGH_BAND]) == max(low_value, high_value)


@pytest.mark.parametrize(
    "band, message",
    [((2.0e9, 2.2e9), "outside"), ((5.3e9, 5.5e9), "outside"), ((2.61e9, 5.1e9), "no point"), ((2.5e9, 2.4e9), "reversed")],
    ids=["below sweep", "past sweep end", "gap", "reversed"],
)
def test_band_picks_refuse_bad_bands(band, message):
    values = np.arange(FREQUENCY.size, dtype=float)
    with pytest.raises(MeasureError, match=message):
        gain.band_min(FREQUENCY, values, *band)
    with pytest.raises(MeasureError, match=message):
        gain.band_max(FREQUENCY, values, *band)
    with pytest.raises(MeasureError, match=message):
        gain.bands_min(FREQUENCY, values, [LOW_BAND, band])


def test_band_picks_refuse_unsorted_sweep_and_empty_band_list():
    with pytest.raises(MeasureError, match="increasing"):
        gain.band_min(FREQUENCY[::-1], np.zeros(FREQUENCY.size), *LOW_BAND)
    with pytest.raises(MeasureError):
        gain.bands_max(FREQUENCY, np.zeros(FREQUENCY.size), [])


def test_at_frequency_interpolates_and_refuses_outside():
    frequency = np.array([1e9, 2e9, 3e9])
    assert gain.at_frequency(frequency, np.array([10.0, 20.0, 40.0]), 2.5e9) == pytest.approx(30.0)
    assert gain.at_frequency(frequency, np.array([1j, 2j, 3 + 3j]), 2.5e9) == pytest.approx(1.5 + 2.5j)
    with pytest.raises(MeasureError, match="outside"):
        gain.at_frequency(frequency, np.array([10.0, 20.0, 40.0]), 3.1e9)
