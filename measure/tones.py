"""Fit of known tones in a transient"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, checks, settling

POINTS_PER_PERIOD = 20

# settling of a band's gain: a settled window at the end, short windows from the event, and the
# tolerance; a settled window whose halves differ by more than DRIFT_DB is not settled
SETTLED_SECONDS = 20e-9
WINDOW_SECONDS = 2e-9
SETTLE_DB = 0.5
DRIFT_DB = 0.1


@dataclass
class ToneFit:
    frequencies: np.ndarray
    amplitudes: np.ndarray
    phases: np.ndarray
    offset: float
    residual_rms: float


@dataclass
class BandSettling:
    gains: np.ndarray
    residual_margin: float
    drift: float
    seconds: float
    settled: bool
    reason: str


def fit_tones(time, signal, frequencies, start, stop, points_per_period=POINTS_PER_PERIOD):
    """Least-squares fit of a constant and A cos(2 pi f t + phase) at each known f over [start, stop].

    The signal is resampled uniformly at points_per_period (20 or more) points per period of the
    highest tone, so the simulator's uneven steps weigh nothing. Amplitudes are peak values and
    phases are in radians at absolute time.
    """
    time = checks.scale(time, "time")
    signal = checks.matching(time, checks.vector(signal, "signal", allow_complex=False), "signal")
    frequencies = checks.vector(frequencies, "frequencies", allow_complex=False)
    if np.any(frequencies <= 0) or np.unique(frequencies).size != frequencies.size:
        raise MeasureError("tone frequencies must be positive and distinct")
    start = checks.number(start, "start")
    stop = checks.number(stop, "stop")
    if not start < stop:
        raise MeasureError("window start must precede its stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window ({start:.4g}, {stop:.4g}) s lies outside the run")
    if checks.number(points_per_period, "points_per_period") < POINTS_PER_PERIOD:
        raise MeasureError(f"points_per_period must be {POINTS_PER_PERIOD} or more")

    # refuse a window shorter than one beat of the closest tones
    spacing = np.min(np.diff(np.concatenate([[0.0], np.sort(frequencies)])))
    if (stop - start) * spacing < 1:
        raise MeasureError("window too short to separate the tones: it must span a beat of the closest pair")

    # refuse steps too coarse for the resampling
    period = 1 / frequencies.max()
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    step = np.max(np.diff(time[first:last + 1]))
    if step > period / POINTS_PER_PERIOD * (1 + 1e-6):
        raise MeasureError(f"simulator step {step:.3g} s exceeds 1/{POINTS_PER_PERIOD} of a period")

    # resample uniformly
    count = int(np.ceil((stop - start) / period * points_per_period)) + 1
    uniform = np.linspace(start, stop, count)
    samples = np.interp(uniform, time, signal)

    # solve constant, cosine and sine columns
    phase = 2 * np.pi * np.outer(uniform, frequencies)
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    if np.linalg.cond(basis) > 1e6:
        raise MeasureError("tones cannot be separated: the fit is ill-conditioned")
    solution, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ solution
    tones = frequencies.size
    cosine, sine = solution[1:1 + tones], solution[1 + tones:]
    return ToneFit(
        frequencies=frequencies,
        amplitudes=np.hypot(cosine, sine),
        phases=np.arctan2(-sine, cosine),
        offset=float(solution[0]),
        residual_rms=float(np.sqrt(np.mean(residual ** 2))),
    )


def check_residual(fit, margin_db=20.0):
    """Raise when the residual comes within margin_db of the smaller tone; return the margin in dB.

    A residual that large means the circuit is not only amplifying, so the run is void.
    """
    if not isinstance(fit, ToneFit):
        raise MeasureError("expected the result of fit_tones")
    margin_db = checks.number(margin_db, "margin_db")
    smaller = float(np.min(fit.amplitudes)) / np.sqrt(2)
    if smaller == 0:
        raise MeasureError("a fitted tone is zero")
    if fit.residual_rms == 0:
        return float("inf")
    margin = 20 * np.log10(smaller / fit.residual_rms)
    if margin < margin_db:
        raise MeasureError(
            f"residual {fit.residual_rms:.3g} RMS is {margin:.1f} dB below the smaller tone, "
            f"under {margin_db} dB: run void"
        )
    return float(margin)


def tone_gains(time, emf, output, frequencies, start, stop):
    """Gain of each tone over its own EMF in dB over [start, stop], and the output's fit."""
    source = fit_tones(time, emf, frequencies, start, stop)
    response = fit_tones(time, output, frequencies, start, stop)
    if np.any(source.amplitudes == 0):
        raise MeasureError(f"a tone of the EMF is zero over ({start:.4g}, {stop:.4g}) s")
    return 20 * np.log10(response.amplitudes / source.amplitudes), response


def gain_settling(time, emf, output, frequencies, selected, start, stop, settled_gain, tolerance_db, window):
    """Time from start until the selected tone's gain, fitted over windows of the given length,
    stays within tolerance_db of settled_gain, and whether it did before stop.

    Each window's gain is placed at the window's end, so the figure is never early. The last
    window ends at stop, also when rounding or a part window would carry it past stop.
    """
    window = checks.number(window, "window", positive=True)
    ends = np.minimum(np.arange(start + window, stop + window / 2, window), stop)
    if ends.size < 2:
        raise MeasureError("fewer than two settling windows between start and stop")
    gains = np.array([tone_gains(time, emf, output, frequencies, end - window, end)[0][selected] for end in ends])
    return settling.settling_time(np.concatenate([[start], ends]), np.concatenate([[gains[0]], gains]),
                                  start, settled_gain, tolerance_db)


def band_settling(time, emf, output, frequencies, selected, start, stop, tolerance_db=SETTLE_DB, drift_db=DRIFT_DB,
                  settled_seconds=SETTLED_SECONDS, window=WINDOW_SECONDS):
    """Settling of the selected tone's gain from start against its gain over the settled window that ends at stop.

    Returns every tone's gain in dB over the settled window, whose fit must pass check_residual, the
    selected gain's drift between the window's halves, and the time from start until the gain of the
    short windows stays within tolerance_db of the settled gain. When the drift exceeds drift_db or
    the gain is still outside at stop, the time is stop - start, settled is False and reason says why:
    the figure is a lower bound.
    """
    frequencies = checks.vector(frequencies, "frequencies", allow_complex=False)
    if selected not in range(frequencies.size):
        raise MeasureError(f"selected tone {selected!r} is not one of the {frequencies.size} tones")
    start = checks.number(start, "start")
    stop = checks.number(stop, "stop")
    settled_seconds = checks.number(settled_seconds, "settled_seconds", positive=True)
    if stop - settled_seconds < start:
        raise MeasureError(f"the settled window of {settled_seconds:.4g} s before {stop:.4g} s begins before the start")

    # fit the settled window and check its residual
    gains, response = tone_gains(time, emf, output, frequencies, stop - settled_seconds, stop)
    margin = check_residual(response)

    # compare the settled window's halves
    middle = stop - settled_seconds / 2
    first = tone_gains(time, emf, output, frequencies, stop - settled_seconds, middle)[0][selected]
    last = tone_gains(time, emf, output, frequencies, middle, stop)[0][selected]
    drift = float(last - first)
    if abs(drift) > drift_db:
        return BandSettling(gains, margin, drift, stop - start, False,
                            f"the selected gain drifts {drift:+.2f} dB over the settled window")

    # time the short windows
    seconds, settled = gain_settling(time, emf, output, frequencies, selected, start, stop, gains[selected],
                                     tolerance_db, window)
    reason = "" if settled else f"the selected gain is still outside {tolerance_db:g} dB at the end"
    return BandSettling(gains, margin, drift, seconds, settled, reason)
