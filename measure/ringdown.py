"""Ring-down after a current kick"""

import numpy as np

from measure import MeasureError, checks

# The floor is the larger of these two: 1e-3 of the first-window peak, and 10 uV.
RELATIVE_FLOOR = 1e-3
ABSOLUTE_FLOOR = 10e-6

# A later peak must fall under 0.9 of the one before (about 1 dB), because sampling alone
# moves the peaks of a steady oscillation up and down by a little.
FALL_RATIO = 0.9


class NotSettled(MeasureError):
    """A response that was not quiet before its kick, or did not die away after it."""


def _run(time, signal, t0, window, span):
    time = checks.scale(time, "time")
    signal = checks.matching(time, checks.vector(signal, "signal", allow_complex=False), "signal")
    t0 = checks.number(t0, "t0")
    window = checks.number(window, "window", positive=True)
    tolerance = 1e-6 * window
    if time[0] > t0 - window + tolerance or time[-1] < t0 + span - tolerance:
        raise MeasureError(
            f"run ({time[0]:.4g}, {time[-1]:.4g}) s does not cover ({t0 - window:.4g}, {t0 + span:.4g}) s"
        )
    return time, signal, t0, window


def _segment(time, signal, start, stop):
    """Points in [start, stop] with the ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (
        np.concatenate([[start], time[inside], [stop]]),
        np.concatenate([[ends[0]], signal[inside], [ends[1]]]),
    )


def _baseline(time, signal, t0, window):
    """Time-weighted mean over the window before t0, and that window's samples.

    The window stops a thousandth of its length short of t0, so a kick that starts exactly
    at t0 stays out of it.
    """
    stop = t0 - 1e-3 * window
    times, values = _segment(time, signal, t0 - window, stop)
    mean = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - t0 + window)
    return mean, values


def window_peaks(time, signal, t0, window=10e-9, count=4):
    """Peaks of |signal - baseline| in count windows after t0; the baseline is the mean before t0."""
    if not isinstance(count, (int, np.integer)) or count < 3:
        raise MeasureError(f"count must be an integer of 3 or more, got {count!r}")
    time, signal, t0, window = _run(time, signal, t0, window, count * window)
    baseline, _ = _baseline(time, signal, t0, window)
    peaks = []
    for index in range(count):
        _, values = _segment(time, signal, t0 + index * window, t0 + (index + 1) * window)
        peaks.append(np.max(np.abs(values - baseline)))
    return np.array(peaks)


def quiet_before(time, signal, t0, window=10e-9):
    """Peak of |signal - baseline| over the window before t0."""
    time, signal, t0, window = _run(time, signal, t0, window, 0.0)
    baseline, values = _baseline(time, signal, t0, window)
    return float(np.max(np.abs(values - baseline)))


def settling_floor(peaks):
    """The larger of RELATIVE_FLOOR times the first-window peak and ABSOLUTE_FLOOR."""
    peaks = checks.vector(peaks, "peaks", allow_complex=False)
    return max(RELATIVE_FLOOR * peaks[0], ABSOLUTE_FLOOR)


def ringdown_db(peaks, floor=None):
    """20 log10(first peak / last peak).

    With a floor, a last peak under it counts at the floor, so a response that dies into the
    simulator's rounding reads a finite drop of at least 20 log10(first peak / floor).
    """
    peaks = checks.vector(peaks, "peaks", allow_complex=False)
    if peaks.size < 2:
        raise MeasureError("need at least two window peaks")
    last = peaks[-1]
    if floor is not None:
        last = max(last, checks.number(floor, "floor", positive=True))
    if peaks[0] <= 0 or last <= 0:
        raise MeasureError("a zero peak has no ring-down in dB")
    return float(20 * np.log10(peaks[0] / last))


def check_settling(peaks, floor):
    """Raise unless the peak falls over each of the last two window steps or drops below the floor.

    A first-to-last ratio alone passes a slow mode that is still growing, or a limit cycle.
    """
    peaks = checks.vector(peaks, "peaks", allow_complex=False)
    floor = checks.number(floor, "floor", positive=True)
    if peaks.size < 3:
        raise MeasureError("need at least three window peaks")
    if np.any(peaks < 0):
        raise MeasureError("peaks must not be negative")
    if peaks[0] <= floor:
        raise MeasureError(f"first peak {peaks[0]:.3g} is not above the floor {floor:.3g}: the kick did not reach")
    for index in (peaks.size - 2, peaks.size - 1):
        earlier, later = peaks[index - 1], peaks[index]
        if later < floor or later < FALL_RATIO * earlier:
            continue
        raise NotSettled(
            f"not settling: window {index + 1} peak {later:.3g} against {earlier:.3g} before it "
            f"(floor {floor:.3g})"
        )


def check_quiet(before_peak, floor):
    """Raise when the peak before the kick is above the floor."""
    before_peak = checks.number(before_peak, "before_peak")
    floor = checks.number(floor, "floor", positive=True)
    if before_peak > floor:
        raise NotSettled(f"not quiet before the kick: {before_peak:.3g} above the floor {floor:.3g}")


def check_response(time, signal, t0, kicked, window=10e-9, count=4):
    """Run every ring-down check on one response to a kick at t0 and return its window peaks.

    The response must be quiet before t0. A kicked response must settle as check_settling asks.
    A response that the kick left under the floor must stay under it, so a mode that starts
    from nothing and grows is still caught.
    """
    peaks = window_peaks(time, signal, t0, window, count)
    floor = settling_floor(peaks)
    check_quiet(quiet_before(time, signal, t0, window), floor)
    if kicked or peaks[0] > floor:
        check_settling(peaks, floor)
    elif np.any(peaks > floor):
        raise NotSettled(f"not settling: a response that started under the floor {floor:.3g} rose to {peaks.max():.3g}")
    return peaks
