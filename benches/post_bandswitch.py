"""Selected-band gain and isolation from the two-tone transient"""


import numpy as np

from measure import ngspice, post, tones

TONES = [2.44e9, 5.25e9]

# settled window of each state, s
WINDOWS = {"2.4 GHz": (160e-9, 200e-9), "5.2 GHz": (260e-9, 300e-9)}

# the specification's limits: selected-band gain, and isolation in both states
GAIN_LIMITS = {"2.4 GHz": 16.0, "5.2 GHz": 14.0}
ISOLATION_LIMIT = 10.0


def main():
    time, vectors = ngspice.read_table(post.folder() / "tones.txt",
                                       ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]

    margins = []
    for index, (state, (start, stop)) in enumerate(WINDOWS.items()):
        source = tones.fit_tones(time, emf, TONES, start, stop)
        response = tones.fit_tones(time, output, TONES, start, stop)
        residual_margin = tones.check_residual(response)

        # gain of each tone over its own EMF
        gains = [20 * np.log10(response.amplitudes[i] / source.amplitudes[i]) for i in range(len(TONES))]
        selected, other = gains[index], gains[1 - index]
        print(f"bandswitch: {state} state: selected gain {selected:.2f} dB, other band {other:.2f} dB, "
              f"residual {residual_margin:.1f} dB under the smaller tone")
        margins += [selected - GAIN_LIMITS[state], selected - other - ISOLATION_LIMIT]

    print(f"margin_db = {min(margins):.3f}")


if __name__ == "__main__":
    post.run(main, "post_bandswitch")
