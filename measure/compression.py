"""Power steps and the 1 dB compression point"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, checks

COMPRESSION_DB = 1.0


@dataclass
class Step:
    level: float
    start: float
    stop: float


@dataclass
class CompressionPoint:
    small_signal_db: float
    input_dbm: float
    index: int


def steps(time, level, shortest):
    """Plateaus of a staircase sampled at the simulator's points, each at least shortest long.

    A plateau is a run of points at exactly the same level. The ramps between plateaus hold
    no two equal points, so they fall out. Returns the plateaus in order of time.
    """
    time = checks.scale(time, "time")
    level = checks.matching(time, checks.vector(level, "level", allow_complex=False), "level")
    shortest = checks.number(shortest, "shortest", positive=True)

    # split where the level changes
    edges = np.flatnonzero(np.diff(level) != 0) + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [level.size]]) - 1
    found = [Step(float(level[first]), float(time[first]), float(time[last]))
             for first, last in zip(starts, stops) if last > first]
    found = [step for step in found if step.stop - step.start >= shortest]
    if not found:
        raise MeasureError(f"no plateau of the staircase lasts {shortest:.3g} s")
    return found


def one_db_point(levels, gains):
    """Input level where the gain is COMPRESSION_DB under its value at the lowest level.

    Levels must rise strictly. A gain that expands by COMPRESSION_DB first also raises. The point is interpolated linearly between the last step above
    the compressed gain and the first step at or under it. A sweep that never compresses by
    COMPRESSION_DB raises, so no point is given for it.
    """
    levels = checks.scale(levels, "levels")
    gains = checks.matching(levels, checks.vector(gains, "gains", allow_complex=False), "gains")
    if levels.size < 2:
        raise MeasureError("a compression sweep needs two levels or more")

    # find the first step compressed by 1 dB
    small = float(gains[0])
    drop = small - gains
    compressed = np.flatnonzero(drop >= COMPRESSION_DB)
    if compressed.size == 0:
        raise MeasureError(f"the gain never falls {COMPRESSION_DB} dB under its small-signal {small:.2f} dB "
                           f"up to {levels[-1]:.1f}: no compression point")
    index = int(compressed[0])
    if index == 0:
        raise MeasureError("the lowest level is already compressed")
    if np.any(drop[:index] < -COMPRESSION_DB):
        raise MeasureError(f"the gain expands by {-drop[:index].min():.2f} dB before it compresses")

    # interpolate between the two steps around it
    below, above = drop[index - 1], drop[index]
    share = (COMPRESSION_DB - below) / (above - below)
    point = levels[index - 1] + share * (levels[index] - levels[index - 1])
    return CompressionPoint(small_signal_db=small, input_dbm=float(point), index=index)


def available_dbm(emf_peak, resistance=100.0):
    """Available power in dBm of a source of EMF emf_peak (peak volts) behind resistance ohms."""
    emf_peak = checks.number(emf_peak, "emf_peak", positive=True)
    resistance = checks.number(resistance, "resistance", positive=True)
    return float(10 * np.log10(emf_peak ** 2 / (8 * resistance) / 1e-3))


def peak_emf(power_dbm, resistance=100.0):
    """Peak EMF of a source whose available power behind resistance ohms is power_dbm."""
    power = checks.number(power_dbm, "power_dbm")
    resistance = checks.number(resistance, "resistance", positive=True)
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (power / 10)))
