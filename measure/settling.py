"""Settling time of a waveform"""

import numpy as np

from measure import MeasureError, checks


def settling_time(time, values, start, final, tolerance):
    """Time from start until values stay within tolerance of final, and whether they did.

    The crossing back into the band is interpolated between samples. When the last sample is
    still outside, the result is the run's length after start and False, a lower bound.
    """
    time = checks.scale(time, "time")
    values = checks.matching(time, checks.vector(values, "values", allow_complex=False), "values")
    start = checks.number(start, "start")
    final = checks.number(final, "final")
    tolerance = checks.number(tolerance, "tolerance", positive=True)
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the run ({time[0]:.4g}, {time[-1]:.4g}) s")

    # find the last sample outside the band
    after = time >= start
    times, deviation = time[after], values[after] - final
    if times.size < 2:
        raise MeasureError("fewer than two samples after start")
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == times.size - 1:
        return float(times[-1] - start), False

    # interpolate the crossing into the band
    edge = np.sign(deviation[last]) * tolerance
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + float(np.clip(share, 0, 1)) * (times[last + 1] - times[last])
    return float(crossing - start), True
