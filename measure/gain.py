"""Gain, match and band picks"""

import numpy as np

from measure import MeasureError, checks


def gain_db(output, emf):
    """20 log10 |output / emf|."""
    output = checks.vector(output, "output")
    emf = checks.matching(output, checks.vector(emf, "emf"), "emf")
    if np.any(emf == 0):
        raise MeasureError("emf: zero")
    return checks.decibels(output / emf, "gain")


def s21_db(output, emf):
    """|S21| in dB when source and load both equal the reference: S21 = 2 V / E."""
    return gain_db(output, emf) + 20 * np.log10(2)


def s11_db(input_voltage, emf):
    """|S11| in dB when the source resistance equals the reference: S11 = 2 V / E - 1."""
    voltage = checks.vector(input_voltage, "input_voltage")
    emf = checks.matching(voltage, checks.vector(emf, "emf"), "emf")
    if np.any(emf == 0):
        raise MeasureError("emf: zero")
    return checks.decibels(2 * voltage / emf - 1, "S11")


def _inside(frequency, values, low, high):
    frequency = checks.scale(frequency, "frequency")
    values = checks.matching(frequency, checks.vector(values, "values", allow_complex=False), "values")
    low = checks.number(low, "low")
    high = checks.number(high, "high")
    if not low <= high:
        raise MeasureError(f"band ({low:.4g}, {high:.4g}) has its edges reversed")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(
            f"band ({low:.4g}, {high:.4g}) lies outside the sweep ({frequency[0]:.4g}, {frequency[-1]:.4g})"
        )
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasureError(f"band ({low:.4g}, {high:.4g}) holds no point of the sweep")
    return values[inside]


def band_min(frequency, values, low, high):
    """Smallest value in the band [low, high]."""
    return float(np.min(_inside(frequency, values, low, high)))


def band_max(frequency, values, low, high):
    """Largest value in the band [low, high]."""
    return float(np.max(_inside(frequency, values, low, high)))


def _bands(bands):
    try:
        bands = [tuple(band) for band in bands]
    except TypeError:
        raise MeasureError("bands must be a list of (low, high)") from None
    if not bands or any(len(band) != 2 for band in bands):
        raise MeasureError("bands must be a non-empty list of (low, high)")
    return bands


def bands_min(frequency, values, bands):
    """Smallest value over several bands, each of which must hold points."""
    return min(band_min(frequency, values, low, high) for low, high in _bands(bands))


def bands_max(frequency, values, bands):
    """Largest value over several bands, each of which must hold points."""
    return max(band_max(frequency, values, low, high) for low, high in _bands(bands))


def at_frequency(frequency, values, target):
    """Value at target, linearly interpolated (real and imaginary parts apart)."""
    frequency = checks.scale(frequency, "frequency")
    values = checks.matching(frequency, checks.vector(values, "values"), "values")
    target = checks.number(target, "target")
    if target < frequency[0] or target > frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the sweep ({frequency[0]:.4g}, {frequency[-1]:.4g})")
    if np.iscomplexobj(values):
        return complex(np.interp(target, frequency, values.real), np.interp(target, frequency, values.imag))
    return float(np.interp(target, frequency, values))
