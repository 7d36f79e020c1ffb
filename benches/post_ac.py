"""Gain, isolation and input match from an AC sweep"""

import sys

from measure import gain, ngspice, post

# bands and the other band's centre, Hz
BANDS = {
    "24": ((2.40e9, 2.48e9), 5.25e9),
    "52": ((5.15e9, 5.35e9), 2.44e9),
}


def main():
    state = sys.argv[1]
    (low, high), other = BANDS[state]
    names = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "v(emf_p)", "v(emf_n)"]
    scale, vectors = ngspice.read_table(post.folder() / "ac.txt", names)

    # take the differential EMF from the run
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    differential_input = vectors["v(rf_p)"] - vectors["v(rf_n)"]
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    gain_curve = gain.gain_db(output, emf)
    s11_curve = gain.s11_db(differential_input, emf)

    # pick the worst of each band
    least_gain = gain.band_min(scale, gain_curve, low, high)
    isolation = least_gain - gain.at_frequency(scale, gain_curve, other)
    worst_s11 = gain.band_max(scale, s11_curve, low, high)
    print(f"gain_db = {least_gain:.4f}")
    print(f"isolation_db = {isolation:.4f}")
    print(f"s11_db = {worst_s11:.4f}")


if __name__ == "__main__":
    post.run(main, "post_ac")
