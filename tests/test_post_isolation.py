"""Isolation split of the 5.2 GHz state on made-up tanks"""

import numpy as np
import pytest

import post_runner
from model.fit import lossy_inductor

post_isolation = post_runner.load_script("records/post_isolation.py")

CENTRE = 5.25e9
OTHER = 2.44e9


def test_loaded_q_of_a_parallel_rlc():
    """A parallel RLC at 5.25 GHz reads omega0 C / G."""
    print("reading the loaded Q of a 1 pF, 2 kohm parallel RLC")
    frequency = np.linspace(1e9, 7e9, 6001)
    omega = 2 * np.pi * frequency
    capacitance, conductance = 1e-12, 5e-4
    inductance = 1 / ((2 * np.pi * CENTRE) ** 2 * capacitance)
    admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    expected = 2 * np.pi * CENTRE * capacitance / conductance
    assert post_isolation.loaded_q(frequency, admittance, CENTRE) == pytest.approx(expected, rel=1e-3)


def test_quality_for_inverts_the_selectivity():
    print("inverting the RLC selectivity at Q 5.75")
    selectivity = post_isolation.rlc_selectivity_db(5.75, CENTRE, OTHER)
    assert post_isolation.quality_for(selectivity, CENTRE, OTHER) == pytest.approx(5.75, rel=1e-9)


def test_split_adds_up_and_finds_the_core():
    """The parts add up to the isolation, and the core's conductance comes back as it was put in."""
    print("splitting a Q-10 tank with a mixer and a 100 uS core, the current 6 dB higher at 2.44 GHz")
    frequency = np.linspace(1e9, 7e9, 601)
    omega = 2 * np.pi * frequency
    tank_l = 2.5e-9
    tank = lossy_inductor(omega, tank_l) / 2
    mixer = (1 / post_isolation.MIXER_R + 1j * omega * post_isolation.MIXER_C) / 2
    # tune the core's capacitance to 5.25 GHz against the tank's inductance
    susceptance = -np.imag(lossy_inductor(2 * np.pi * CENTRE, tank_l) / 2) - 2 * np.pi * CENTRE * post_isolation.MIXER_C / 2
    core = 1e-4 + 1j * omega * susceptance / (2 * np.pi * CENTRE)
    transconductance = 0.02 * 10 ** (6 / 20 * (CENTRE - frequency) / (CENTRE - OTHER))
    open_gain = transconductance / (tank + mixer + core)

    figures = post_isolation.split(frequency, open_gain, transconductance, tank_l)
    parts = figures["selectivity_db"] - figures["gm_ratio_db"] - figures["droop_db"]
    assert figures["isolation_db"] == pytest.approx(parts, abs=1e-9)
    assert figures["gm_ratio_db"] == pytest.approx(6.0, abs=1e-6)
    assert figures["core_conductance_us"] == pytest.approx(100.0, rel=1e-6)
    assert figures["peak_ghz"] == pytest.approx(5.25, abs=0.02)
    # a lossless core leaves the tank and mixer alone, which allow a higher Q
    assert figures["lossless_q"] > figures["loaded_q"]
    assert figures["lossless_isolation_db"] > figures["isolation_db"]
