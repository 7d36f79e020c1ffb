"""Selected-band gain, isolation and settling from the two-tone transient"""

from measure import ngspice, post, tones

TONES = [2.44e9, 5.25e9]

# states in order: name, settling figure, selected tone, start and stop, s
# Power-up counts from the start of the supply ramp.
STATES = [
    ("2.4 GHz", "settle_powerup_ns", 0, 0.0, 220e-9),
    ("5.2 GHz", "settle_to52_ns", 1, 220e-9, 440e-9),
    ("2.4 GHz", "settle_to24_ns", 0, 440e-9, 660e-9),
]

# the specification's limits: selected-band gain, and isolation in both states
GAIN_LIMITS = {"2.4 GHz": 16.0, "5.2 GHz": 14.0}
ISOLATION_LIMIT = 10.0


def main():
    time, vectors = ngspice.read_table(post.folder() / "tones.txt",
                                       ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]

    margins, figures = [], {}
    for state, figure, selected, start, stop in STATES:
        # settled gains and settling, with the void rule on the residual
        result = tones.band_settling(time, emf, output, TONES, selected, start, stop)
        chosen, other = result.gains[selected], result.gains[1 - selected]
        print(f"bandswitch: {state} state from {start * 1e9:.0f} ns: selected gain {chosen:.2f} dB, other band {other:.2f} dB, "
              f"residual {result.residual_margin:.1f} dB under the smaller tone")
        margins += [chosen - GAIN_LIMITS[state], chosen - other - ISOLATION_LIMIT]
        if not result.settled:
            print(f"bandswitch: {figure}: {result.reason}, so the figure is the state's length, a lower bound")
        figures[figure] = result.seconds * 1e9

    print(f"margin_db = {min(margins):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    post.run(main, "post_bandswitch")
