"""Isolation of the 5.2 GHz state from the output's Norton current and the tank's loaded Q"""

import numpy as np

from measure import MeasureError, gain, ngspice, post
from model.fit import lossy_inductor

BAND = (5.15e9, 5.35e9)
CENTRE = 5.25e9
OTHER = 2.44e9
# the bench fixture's mixer load, each side to vdd
MIXER_R = 2e3
MIXER_C = 150e-15
# the specification's isolation goal, dB
GOAL_DB = 15.0


def decibels(ratio):
    return float(20 * np.log10(abs(ratio)))


def loaded_q(frequency, admittance, centre):
    """Loaded Q at centre: half the susceptance's slope times the angular frequency, over G."""
    omega = 2 * np.pi * frequency
    slope = np.gradient(admittance.imag, omega)
    at = np.argmin(np.abs(frequency - centre))
    return float(omega[at] * slope[at] / (2 * admittance.real[at]))


def rlc_selectivity_db(quality, centre, other):
    """How far a parallel RLC of this loaded Q at centre falls at other, dB."""
    detuning = other / centre - centre / other
    return decibels(np.sqrt(1 + (quality * detuning) ** 2))


def quality_for(selectivity_db, centre, other):
    """Loaded Q that a parallel RLC needs to fall selectivity_db at other."""
    detuning = abs(other / centre - centre / other)
    return float(np.sqrt(10 ** (selectivity_db / 10) - 1) / detuning)


def split(frequency, open_gain, transconductance, tank_l):
    """Isolation and its parts from the open gain and the short-circuit current, both over the EMF.

    Returns a dict of figures. The gain is the Norton current times the output impedance, so the
    isolation is the impedance's fall to the other band less the rise of the current there and
    the droop to the band's worst edge.
    """
    impedance = open_gain / transconductance
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    # differential parts: two tank halves and two mixer loads in series
    tank = lossy_inductor(omega, tank_l) / 2
    mixer = (1 / MIXER_R + 1j * omega * MIXER_C) / 2
    core = admittance - tank - mixer

    gain_db = 20 * np.log10(np.abs(open_gain))
    least = gain.band_min(frequency, gain_db, *BAND)
    at_centre = gain.at_frequency(frequency, gain_db, CENTRE)
    figures = {
        "isolation_db": least - gain.at_frequency(frequency, gain_db, OTHER),
        "selectivity_db": decibels(gain.at_frequency(frequency, impedance, CENTRE)
                                   / gain.at_frequency(frequency, impedance, OTHER)),
        "gm_ratio_db": decibels(gain.at_frequency(frequency, transconductance, OTHER)
                                / gain.at_frequency(frequency, transconductance, CENTRE)),
        "droop_db": at_centre - least,
    }
    peak = np.argmax(np.where((frequency > 4e9) & (frequency < 6.5e9), np.abs(impedance), 0))
    figures["peak_ghz"] = frequency[peak] / 1e9
    figures["loaded_q"] = loaded_q(frequency, admittance, CENTRE)
    # the conductance of each part at the band centre, and the Q it would leave alone
    for name, part in (("inductor", tank), ("mixer", mixer), ("core", core)):
        conductance = gain.at_frequency(frequency, part.real, CENTRE)
        figures[f"{name}_conductance_us"] = conductance * 1e6
        figures[f"{name}_share_pct"] = 100 * conductance / gain.at_frequency(frequency, admittance.real, CENTRE)
    # the same circuit with a lossless core: its susceptance kept, its conductance taken out
    lossless = 1 / (admittance - core.real)
    figures["lossless_q"] = loaded_q(frequency, 1 / lossless, CENTRE)
    lossless_db = 20 * np.log10(np.abs(lossless * transconductance))
    figures["lossless_isolation_db"] = (gain.band_min(frequency, lossless_db, *BAND)
                                        - gain.at_frequency(frequency, lossless_db, OTHER))
    # the Q that the goal needs, with this circuit's current ratio and droop
    figures["goal_q"] = quality_for(GOAL_DB + figures["gm_ratio_db"] + figures["droop_db"], CENTRE, OTHER)
    figures["rlc_selectivity_db"] = rlc_selectivity_db(figures["loaded_q"], CENTRE, OTHER)
    return figures


def main():
    folder = post.folder()
    tank_l = ngspice.read_printed(folder / "tank.txt", ["tank_l"])["tank_l"]
    names = ["v(out_p)", "v(out_n)", "v(emf_p)", "v(emf_n)"]
    frequency, opened = ngspice.read_table(folder / "open.txt", names)
    scale, shorted = ngspice.read_table(folder / "short.txt", names + ["i(vshort)"])
    if scale.shape != frequency.shape or not np.allclose(scale, frequency):
        raise MeasureError("the open and shorted runs differ in frequency")
    open_emf = opened["v(emf_p)"] - opened["v(emf_n)"]
    short_emf = shorted["v(emf_p)"] - shorted["v(emf_n)"]
    # check the short
    left = np.abs((shorted["v(out_p)"] - shorted["v(out_n)"]) / (opened["v(out_p)"] - opened["v(out_n)"]))
    if left.max() > 1e-6:
        raise MeasureError(f"the shorted outputs keep {left.max():.3g} of their open swing")
    figures = split(frequency, (opened["v(out_p)"] - opened["v(out_n)"]) / open_emf,
                    shorted["i(vshort)"] / short_emf, tank_l)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    post.run(main, "post_isolation")
