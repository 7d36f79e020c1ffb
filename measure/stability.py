"""Two-port stability factors"""

import numpy as np

from measure import MeasureError


def _two_port(s):
    if hasattr(s, "s") and hasattr(s, "nports"):
        s = s.s
    array = np.asarray(s)
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError("S: not numeric")
    if array.ndim != 3 or array.shape[1:] != (2, 2) or array.shape[0] == 0:
        raise MeasureError(f"S: shape {array.shape}, expected (nfreq, 2, 2)")
    if not np.all(np.isfinite(array)):
        raise MeasureError("S: holds NaN or infinity")
    return array.astype(complex)


def delta(s):
    """|S11 S22 - S12 S21| at each frequency."""
    s = _two_port(s)
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(s):
    """Rollett's K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|) at each frequency."""
    s = _two_port(s)
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero: K is undefined, the bench has no feedthrough")
    determinant = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + determinant ** 2
    return numerator / (2 * loop)
