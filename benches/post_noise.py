"""Noise figure over a band from .noise"""

import sys

from measure import gain, ngspice, noise, post

BANDS = {"24": (2.40e9, 2.48e9), "52": (5.15e9, 5.35e9)}


def main():
    low, high = BANDS[sys.argv[1]]
    names = ["onoise_spectrum", "onoise_rsource_p", "onoise_rsource_n"]
    scale, vectors = ngspice.read_table(post.folder() / "noise.txt", names)

    # both balun resistors are the source, at 290 K
    figure = noise.noise_figure_db(vectors["onoise_spectrum"], [vectors["onoise_rsource_p"], vectors["onoise_rsource_n"]])
    print(f"nf_db = {gain.band_max(scale, figure, low, high):.4f}")


if __name__ == "__main__":
    post.run(main, "post_noise")
