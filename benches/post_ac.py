"""Gain, isolation and input match from an AC sweep, and the open trap's margin under the other band's tone"""

import sys

from measure import MeasureError, gain, ngspice, post

# bands and the other band's centre, Hz
BANDS = {
    "24": ((2.40e9, 2.48e9), 5.25e9),
    "52": ((5.15e9, 5.35e9), 2.44e9),
}

# -22 dBm into 100 ohm, peak differential EMF, V
TONE_EMF = 71.0e-3


def trap_margin(folder, scale, vectors, emf, other):
    """Least of each trap node's bias less its peak swing under a -22 dBm tone at other.

    The open trap's nodes follow the output, so a node whose swing exceeds its bias forward-biases
    its junctions. The swing is the node's AC transfer from the differential EMF, scaled to the tone.
    """
    bias = ngspice.read_printed(folder / "trap_op.txt", ["trap_bias_a", "trap_bias_b"])
    margins = []
    for side in ("a", "b"):
        transfer = gain.at_frequency(scale, vectors[f"trap_{side}"] / emf, other)
        swing = TONE_EMF * abs(transfer)
        margin = bias[f"trap_bias_{side}"] - swing
        print(f"post_ac: trap node {side} bias {bias[f'trap_bias_{side}']:.4f} V, "
              f"peak swing {swing:.4f} V under -22 dBm at {other / 1e9:.2f} GHz, margin {margin:.4f} V")
        margins.append(margin)
    return min(margins)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BANDS:
        raise MeasureError(f"give the band as one argument, {' or '.join(BANDS)}")
    state = sys.argv[1]
    (low, high), other = BANDS[state]
    names = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "v(emf_p)", "v(emf_n)"]
    if state == "24":
        names += ["trap_a", "trap_b"]
    folder = post.folder()
    scale, vectors = ngspice.read_table(folder / "ac.txt", names)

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

    # judge the open trap under the other band's tone
    if state == "24":
        margin = trap_margin(folder, scale, vectors, emf, other)
    print(f"gain_db = {least_gain:.4f}")
    print(f"isolation_db = {isolation:.4f}")
    print(f"s11_db = {worst_s11:.4f}")
    if state == "24":
        print(f"trap_tone_min_v = {margin:.4f}")


if __name__ == "__main__":
    post.run(main, "post_ac")
