"""Noise figure over a band from .noise"""

import sys

import numpy as np

from measure import MeasureError, checks, gain, ngspice, noise, post

BANDS = {"24": (2.40e9, 2.48e9), "52": (5.15e9, 5.35e9)}
NAMES = ["onoise_spectrum", "inoise_spectrum", "source_resistance"]


def read_run(folder, side):
    """Sweep, output density, gain from this side's source, and its resistance."""
    scale, vectors = ngspice.read_table(folder / f"noise_{side}.txt", NAMES)
    output = checks.vector(vectors["onoise_spectrum"], f"noise_{side} output", allow_complex=False)
    referred = checks.vector(vectors["inoise_spectrum"], f"noise_{side} input", allow_complex=False)
    if np.any(referred <= 0):
        raise MeasureError(f"noise_{side}: input-referred density must be positive")
    resistance = vectors["source_resistance"]
    if np.ptp(resistance) > 0:
        raise MeasureError(f"noise_{side}: source resistance varies over the sweep")
    return scale, output, output / referred, float(resistance[0])


def main():
    low, high = BANDS[sys.argv[1]]
    folder = post.folder()
    scale, output, gain_p, resistance_p = read_run(folder, "p")
    scale_n, output_n, gain_n, resistance_n = read_run(folder, "n")

    # both runs must be of one circuit and one sweep
    if scale_n.shape != scale.shape or not np.allclose(scale_n, scale, rtol=1e-9):
        raise MeasureError("the two noise runs have different sweeps")
    if not np.allclose(output_n, output, rtol=1e-6, atol=0):
        raise MeasureError("the two noise runs give different output noise")

    # both balun resistors are the source, at 290 K
    figure = noise.noise_figure_added_db(output, [gain_p, gain_n], [resistance_p, resistance_n])
    print(f"nf_db = {gain.band_max(scale, figure, low, high):.4f}")


if __name__ == "__main__":
    post.run(main, "post_noise")
