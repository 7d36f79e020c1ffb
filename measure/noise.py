"""Noise figure from .noise densities"""

import numpy as np

from measure import MeasureError, checks


def noise_figure_db(total_density, source_densities):
    """NF = 10 log10(total^2 / sum(source^2)) from output densities in V/sqrt(Hz).

    The source resistors must be at 290 K, which the bench sets.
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
