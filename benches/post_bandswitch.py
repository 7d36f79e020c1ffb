"""Selected-band gain, isolation and settling from the two-tone transient"""

import numpy as np

from measure import ngspice, post, tones

TONES = [2.44e9, 5.25e9]

# states in order: name, settling figure, selected tone, start and stop, s
# Power-up counts from the start of the supply ramp.
STATES = [
    ("2.4 GHz", "settle_powerup_ns", 0, 0.0, 220e-9),
    ("5.2 GHz", "settle_to52_ns", 1, 220e-9, 440e-9),
    ("2.4 GHz", "settle_to24_ns", 0, 440e-9, 660e-9),
]

# settled window at the end of each state, and the short windows of the settling fit, s
SETTLED = 20e-9
SHORT = 2e-9

# settled within 0.5 dB; a state whose settled window drifts more than 0.1 dB is not settled
SETTLE_DB = 0.5
DRIFT_DB = 0.1

# the specification's limits: selected-band gain, and isolation in both states
GAIN_LIMITS = {"2.4 GHz": 16.0, "5.2 GHz": 14.0}
ISOLATION_LIMIT = 10.0


def tone_gains(time, emf, output, start, stop):
    return tones.tone_gains(time, emf, output, TONES, start, stop)


def settle_ns(time, emf, output, selected, start, stop, settled_gain, label):
    """Time from start until the selected gain of 2 ns fits stays within SETTLE_DB of settled."""
    seconds, settled = tones.gain_settling(time, emf, output, TONES, selected, start, stop, settled_gain, SETTLE_DB, SHORT)
    if not settled:
        print(f"bandswitch: {label}: gain still outside {SETTLE_DB} dB at the end of the state, so the figure is a lower bound")
    return seconds * 1e9


def main():
    time, vectors = ngspice.read_table(post.folder() / "tones.txt",
                                       ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]

    margins, figures = [], {}
    for state, figure, selected, start, stop in STATES:
        # settled gains, with the void rule on the residual
        gains, response = tone_gains(time, emf, output, stop - SETTLED, stop)
        residual_margin = tones.check_residual(response)
        chosen, other = gains[selected], gains[1 - selected]
        print(f"bandswitch: {state} state from {start * 1e9:.0f} ns: selected gain {chosen:.2f} dB, other band {other:.2f} dB, "
              f"residual {residual_margin:.1f} dB under the smaller tone")
        margins += [chosen - GAIN_LIMITS[state], chosen - other - ISOLATION_LIMIT]

        # settling, unless the settled window still drifts
        first = tone_gains(time, emf, output, stop - SETTLED, stop - SETTLED / 2)[0][selected]
        last = tone_gains(time, emf, output, stop - SETTLED / 2, stop)[0][selected]
        if abs(last - first) > DRIFT_DB:
            print(f"bandswitch: {figure}: selected gain drifts {last - first:+.2f} dB over the settled window, "
                  f"so the figure is the state's length, a lower bound")
            figures[figure] = (stop - start) * 1e9
        else:
            figures[figure] = settle_ns(time, emf, output, selected, start, stop, chosen, figure)

    print(f"margin_db = {min(margins):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    post.run(main, "post_bandswitch")
