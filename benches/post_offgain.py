"""Gain and input match in power-down"""

from measure import MeasureError, gain, ngspice, post

# band centres, and the bands for the input match, Hz
CENTRES = (2.44e9, 5.25e9)
BANDS = ((2.40e9, 2.48e9), (5.15e9, 5.35e9))

# the core's gates must sit at vss
GATE_LIMIT = 0.05


def main():
    folder = post.folder()
    ngspice.check_operating_point(folder / "run.log")
    op = ngspice.read_printed(folder / "offgain_op.txt", ["gate", "cascode"])
    if abs(op["gate"]) > GATE_LIMIT or abs(op["cascode"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has vg1 {op['gate']:.3f} V and vcas {op['cascode']:.3f} V, not powered down")

    # gain at both centres and the input match in both bands, each band_sel level
    names = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "v(emf_p)", "v(emf_n)"]
    gains, matches = [], {}
    for level in ("low", "high"):
        scale, vectors = ngspice.read_table(folder / f"off_{level}.txt", names)
        emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
        gain_curve = gain.gain_db(vectors["v(out_p)"] - vectors["v(out_n)"], emf)
        s11_curve = gain.s11_db(vectors["v(rf_p)"] - vectors["v(rf_n)"], emf)
        at_centres = [gain.at_frequency(scale, gain_curve, centre) for centre in CENTRES]
        print(f"offgain: band_sel {level}: gain {at_centres[0]:.2f} dB at 2.44 GHz, {at_centres[1]:.2f} dB at 5.25 GHz")
        gains += at_centres
        for band, (low, high) in zip(("2g4", "5g2"), BANDS):
            worst = gain.band_max(scale, s11_curve, low, high)
            matches[band] = max(matches.get(band, worst), worst)

    print(f"gain_db = {max(gains):.4f}")
    for band, value in matches.items():
        print(f"s11_{band}_db = {value:.4f}")


if __name__ == "__main__":
    post.run(main, "post_offgain")
