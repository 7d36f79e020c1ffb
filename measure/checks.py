"""Input checks shared by the measurements"""

from pathlib import Path

import numpy as np

from measure import MeasureError


def vector(values, name, allow_complex=True):
    """Return values as a finite one-dimensional array with at least one point."""
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from None
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{name}: not numeric")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise MeasureError(f"{name}: complex where real values are needed")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def scale(values, name):
    """Return a real, strictly increasing sweep."""
    array = vector(values, name, allow_complex=False)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def matching(reference, array, name):
    """Check that array has one value for each point of the sweep."""
    if array.shape != reference.shape:
        raise MeasureError(f"{name}: {array.size} points against a sweep of {reference.size}")
    return array


def number(value, name, positive=False):
    """Return value as a finite real number."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a real number ({value!r})") from None
    if not np.isfinite(result):
        raise MeasureError(f"{name}: not finite")
    if positive and result <= 0:
        raise MeasureError(f"{name}: must be positive, got {result}")
    return result


def decibels(magnitude, name):
    """Return 20 log10 of a magnitude that holds no zero."""
    magnitude = np.abs(magnitude)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def text(path, what="file"):
    """Return the text of a file that must exist and be readable."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
