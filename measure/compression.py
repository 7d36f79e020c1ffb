"""Input power and 1 dB compression"""

import numpy as np

from measure import MeasureError, checks

# the bench source: 100 ohm differential
SOURCE_OHMS = 100.0


def available_dbm(peak_emf, source_ohms=SOURCE_OHMS):
    """Available power in dBm of a source with this peak EMF: P = V^2 / (8 R)."""
    peak = checks.number(peak_emf, "peak EMF", positive=True)
    ohms = checks.number(source_ohms, "source resistance", positive=True)
    return 10 * np.log10(peak ** 2 / (8 * ohms) / 1e-3)


def peak_emf(power_dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF of a source whose available power is power_dbm."""
    power = checks.number(power_dbm, "power")
    ohms = checks.number(source_ohms, "source resistance", positive=True)
    return float(np.sqrt(8 * ohms * 1e-3 * 10 ** (power / 10)))


def input_p1db(power_dbm, gain_db):
    """Input power at which the gain first falls 1 dB under that of the lowest power.

    The powers must rise strictly. The crossing is interpolated linearly between steps. A sweep
    that never falls 1 dB fails, as does one that expands by more than 1 dB first.
    """
    power = checks.scale(power_dbm, "input power")
    gain = checks.matching(power, checks.vector(gain_db, "gain", allow_complex=False), "gain")
    if power.size < 3:
        raise MeasureError("a compression sweep needs at least three steps")
    drop = gain[0] - gain
    if np.any(drop < -1.0):
        raise MeasureError(f"gain expands by {-drop.min():.2f} dB before it compresses")
    below = np.nonzero(drop >= 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls only {drop.max():.2f} dB by {power[-1]:.1f} dBm, never 1 dB")
    index = int(below[0])
    if index == 0:
        raise MeasureError("the lowest step is already compressed")
    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(power[index - 1] + share * (power[index] - power[index - 1]))
