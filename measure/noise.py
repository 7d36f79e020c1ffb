"""Noise figure from .noise densities"""

import numpy as np

from measure import MeasureError, checks


def noise_figure_db(total_density, source_densities):
    """NF = 10 log10(total^2 / sum(source^2)) from output densities in V/sqrt(Hz).

    The source resistors must make their noise at 290 K. The noise benches use
    noise_figure_added_db instead, with a noiseless source.
    """
    total = checks.vector(total_density, "total_density", allow_complex=False)
    if isinstance(source_densities, np.ndarray) and source_densities.ndim == 1:
        source_densities = [source_densities]
    try:
        sources = [checks.vector(density, "source density", allow_complex=False) for density in source_densities]
    except TypeError:
        raise MeasureError("source_densities must be a list of arrays") from None
    if not sources:
        raise MeasureError("no source density given")
    for density in [total] + sources:
        checks.matching(total, density, "source density")
        if np.any(density <= 0):
            raise MeasureError("noise density must be positive everywhere")
    for density in sources:
        if np.any(density > total):
            raise MeasureError("a source density exceeds the total: wrong vector or wrong temperature")
    source_power = np.sum([density ** 2 for density in sources], axis=0)
    # allow rounding only, so a noiseless network reads 0 dB
    if np.any(source_power > total ** 2 * (1 + 1e-9)):
        raise MeasureError("source densities add up to more than the total")
    return 10 * np.log10(total ** 2 / source_power)


BOLTZMANN = 1.380649e-23

# source temperature of the noise figure, K
SOURCE_KELVIN = 290.0


def noise_figure_added_db(added_density, source_gains, source_resistances):
    """NF = 10 log10(1 + added^2 / sum(4 k 290 R |gain|^2)) for a run whose source resistors are noiseless.

    added_density is the output noise in V/sqrt(Hz) with the source silent. Each source resistor
    comes with its gain, |output / EMF| from its own source, and its resistance in ohm. The
    source's 290 K part is computed here, so the figure does not depend on the temperature that
    the simulator gives the source resistors.
    """
    added = checks.vector(added_density, "added_density", allow_complex=False)
    if np.any(added < 0):
        raise MeasureError("added noise density must not be negative")
    if isinstance(source_gains, np.ndarray) and source_gains.ndim == 1:
        source_gains = [source_gains]
    if isinstance(source_resistances, (int, float)):
        source_resistances = [source_resistances]
    try:
        gains = [checks.vector(value, "source gain", allow_complex=False) for value in source_gains]
        resistances = [checks.number(value, "source resistance", positive=True) for value in source_resistances]
    except TypeError:
        raise MeasureError("source_gains and source_resistances must be lists") from None
    if not gains:
        raise MeasureError("no source given")
    if len(gains) != len(resistances):
        raise MeasureError(f"{len(gains)} source gains against {len(resistances)} resistances")
    for value in gains:
        checks.matching(added, value, "source gain")
        if np.any(value <= 0):
            raise MeasureError("source gain must be positive everywhere")

    # source part at the output, 290 K
    source_power = np.sum([4 * BOLTZMANN * SOURCE_KELVIN * resistance * value ** 2
                           for value, resistance in zip(gains, resistances)], axis=0)
    return 10 * np.log10(1 + added ** 2 / source_power)
