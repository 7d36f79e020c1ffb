"""Four-port, mixed modes and Touchstone files"""

from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError, sparams
from measure.ngspice import read_table

CASES = Path(__file__).parent / "cases"
Z0 = 50.0
TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def network(s, frequency=(2.4e9, 2.5e9), z0=Z0):
    s = np.broadcast_to(np.asarray(s, complex), (len(frequency),) + np.shape(s)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequency), unit="hz"), s=s, z0=z0)


def amplifier():
    """A differential amplifier, Sdd21 = 5 and Sdd12 = 0.01, as a single-ended four-port."""
    mixed = np.zeros((4, 4), complex)
    mixed[:2, :2] = [[0.3, 0.01], [5.0, 0.4j]]
    mixed[2:, 2:] = [[0.8, 0.005], [0.2, 0.9]]
    return TO_MIXED.T @ mixed @ TO_MIXED


def reorder(s, order):
    permutation = np.eye(4)[order]
    return permutation @ s @ permutation.T


def runs_from(s, frequency):
    """Port voltages and currents into the circuit of four runs with a 1 V EMF through Z0."""
    voltages = np.empty((4, 4, frequency.size), complex)
    currents = np.empty((4, 4, frequency.size), complex)
    for run in range(4):
        incident = np.zeros(4)
        incident[run] = 1 / (2 * np.sqrt(Z0))
        reflected = s @ incident
        voltages[run] = np.sqrt(Z0) * (incident + reflected)[:, None]
        currents[run] = ((incident - reflected) / np.sqrt(Z0))[:, None]
    return voltages, currents


def test_four_port_recovers_known_s():
    frequency = np.array([1e9, 2e9, 3e9])
    known = np.random.default_rng(7).normal(size=(4, 4, 2)) @ [0.3, 0.3j]
    voltages, currents = runs_from(known, frequency)
    result = sparams.four_port(frequency, voltages, currents, z0=Z0)
    assert result.nports == 4
    assert np.allclose(result.z0, Z0)
    for point in range(frequency.size):
        assert result.s[point] == pytest.approx(known, abs=1e-12)


def test_four_port_of_two_pads_from_ngspice(run_deck):
    folder = run_deck("pads_four_port.sp")
    nodes = ["v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)"]
    sources = ["i(V1)", "i(V2)", "i(V3)", "i(V4)"]
    voltages, currents = [], []
    for run in range(1, 5):
        frequency, vectors = read_table(folder / f"run{run}.txt", nodes + sources)
        voltages.append([vectors[name] for name in nodes])
        # ngspice counts a source's current from its positive node through it, so negate
        currents.append([-vectors[name] for name in sources])
    result = sparams.four_port(frequency, np.array(voltages), np.array(currents))
    through = 10 ** (-6 / 20)
    assert np.abs(result.s[:, 2, 0]) == pytest.approx(np.full(5, through), abs=1e-6)
    assert np.abs(result.s[:, 0, 0]) == pytest.approx(np.zeros(5), abs=1e-6)
    assert np.abs(result.s[:, 1, 0]) == pytest.approx(np.zeros(5), abs=1e-9)

    differential, common = sparams.mixed_mode(result)
    assert differential.s[:, 1, 0] == pytest.approx(np.full(5, through + 0j), abs=1e-6)
    assert common.s[:, 1, 0] == pytest.approx(np.full(5, through + 0j), abs=1e-6)


def test_four_port_refuses_dependent_runs():
    frequency = np.array([1e9])
    voltages, currents = runs_from(np.zeros((4, 4)), frequency)
    voltages[3], currents[3] = voltages[2], currents[2]
    with pytest.raises(MeasureError, match="independent"):
        sparams.four_port(frequency, voltages, currents)


def test_four_port_refuses_bad_shapes_and_nan():
    frequency = np.array([1e9, 2e9])
    voltages, currents = runs_from(np.eye(4) * 0.1, frequency)
    with pytest.raises(MeasureError, match="shape"):
        sparams.four_port(frequency, voltages[:3], currents[:3])
    voltages[0, 0, 1] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sparams.four_port(frequency, voltages, currents)


def test_mixed_mode_of_floating_resistor_across_input_pair():
    # 300 ohm from port 1 to port 2, ports 3 and 4 open
    resistance = 300.0
    s = np.zeros((4, 4))
    s[0, 0] = s[1, 1] = resistance / (resistance + 2 * Z0)
    s[0, 1] = s[1, 0] = 2 * Z0 / (resistance + 2 * Z0)
    s[2, 2] = s[3, 3] = 1.0
    differential, common = sparams.mixed_mode(network(s))
    assert differential.s[0] == pytest.approx(np.array([[0.5, 0], [0, 1]]), abs=1e-12)
    assert common.s[0] == pytest.approx(np.array([[1, 0], [0, 1]]), abs=1e-12)
    assert np.allclose(differential.z0, 2 * Z0)
    assert np.allclose(common.z0, Z0 / 2)


def test_mixed_mode_of_crossed_through_lines_inverts_only_differential():
    s = np.zeros((4, 4))
    s[3, 0] = s[0, 3] = s[2, 1] = s[1, 2] = 1.0
    differential, common = sparams.mixed_mode(network(s))
    assert differential.s[0] == pytest.approx(np.array([[0, -1], [-1, 0]]), abs=1e-12)
    assert common.s[0] == pytest.approx(np.array([[0, 1], [1, 0]]), abs=1e-12)


def test_mixed_mode_of_one_through_line_halves_both_modes():
    s = np.zeros((4, 4))
    s[2, 0] = s[0, 2] = 1.0
    differential, common = sparams.mixed_mode(network(s))
    assert differential.s[0, 1, 0] == pytest.approx(0.5)
    assert common.s[0, 1, 0] == pytest.approx(0.5)
    assert differential.s[0, 0, 0] == pytest.approx(0.0)


def test_mixed_mode_agrees_with_skrf_pairing():
    # skrf's se2gmm pairs ports (1, 2) and (3, 4) and orders d1 d2 c1 c2
    s = np.random.default_rng(3).normal(size=(2, 4, 4, 2)) @ [0.2, 0.2j]
    single = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"), s=s, z0=Z0)
    reference = single.copy()
    reference.se2gmm(p=2)
    differential, common = sparams.mixed_mode(single)
    assert differential.s == pytest.approx(reference.s[:, 0:2, 0:2], abs=1e-12)
    assert common.s == pytest.approx(reference.s[:, 2:4, 2:4], abs=1e-12)
    assert np.allclose(reference.z0[:, :2], differential.z0)


def test_forward_check_passes_amplifier_in_order():
    differential, _ = sparams.mixed_mode(network(amplifier()))
    assert abs(differential.s[0, 1, 0]) == pytest.approx(5.0)
    sparams.check_forward(differential, (2.4e9, 2.5e9))


def test_forward_check_catches_exchanged_input_and_output_pairs():
    differential, _ = sparams.mixed_mode(network(reorder(amplifier(), [2, 3, 0, 1])))
    with pytest.raises(MeasureError, match="swapped or crossed"):
        sparams.check_forward(differential, (2.4e9, 2.5e9))


@pytest.mark.parametrize("order", [[2, 1, 0, 3], [0, 3, 2, 1], [3, 1, 2, 0], [0, 2, 1, 3]],
                         ids=["in_p-out_p", "in_n-out_n", "in_p-out_n", "in_n-out_p"])
def test_forward_check_catches_input_crossed_with_output(order):
    differential, _ = sparams.mixed_mode(network(reorder(amplifier(), order)))
    with pytest.raises(MeasureError, match="swapped or crossed"):
        sparams.check_forward(differential, (2.4e9, 2.5e9))


def test_forward_check_refuses_band_outside_sweep():
    differential, _ = sparams.mixed_mode(network(amplifier()))
    with pytest.raises(MeasureError, match="outside"):
        sparams.check_forward(differential, (5.1e9, 5.4e9))


def test_touchstone_round_trip_of_four_port_and_two_port(tmp_path):
    four = network(amplifier(), frequency=(1e9, 2e9, 3e9))
    sparams.write_touchstone(four, tmp_path / "amplifier.s4p")
    back = sparams.read_touchstone(tmp_path / "amplifier.s4p", 4)
    assert back.s == pytest.approx(four.s, abs=1e-12)
    assert back.f == pytest.approx(four.f)

    two = network([[0.1, 0.01j], [4.0, -0.2]], frequency=(1e9, 2e9))
    sparams.write_touchstone(two, tmp_path / "stage.s2p")
    back = sparams.read_touchstone(tmp_path / "stage.s2p", 2)
    assert back.s == pytest.approx(two.s, abs=1e-12)
    # skrf's own reader must see the same two-port, so S21 and S12 are not swapped
    assert skrf.Network(str(tmp_path / "stage.s2p")).s == pytest.approx(two.s, abs=1e-12)


def test_touchstone_in_magnitude_and_angle_is_read(tmp_path):
    path = tmp_path / "stage.s2p"
    path.write_text("! two-port\n# GHZ S MA R 50\n2.4 0.5 0 2.0 90 0.01 0 0.5 180\n")
    result = sparams.read_touchstone(path, 2)
    assert result.f == pytest.approx([2.4e9])
    assert result.s[0] == pytest.approx(np.array([[0.5, 0.01], [2j, -0.5]]), abs=1e-12)


def test_truncated_touchstone_fails():
    with pytest.raises(MeasureError, match="truncated"):
        sparams.read_touchstone(CASES / "truncated.s2p", 2)


@pytest.mark.parametrize(
    "text, message",
    [
        ("1.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n", "option line"),
        ("# HZ S RI R 50\n", "no data"),
        ("! only a comment\n# HZ S RI R 50\n! nothing else\n", "no data"),
        ("# HZ S RI R 50\n1.0e9 0.1 0 0.5 0 0.01 0 0.2 x\n", "non-numeric"),
        ("# HZ Y RI R 50\n1.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n", "not S"),
        ("# HZ S RI R 50\n2.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n1.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n", "increasing"),
    ],
    ids=["no option line", "no data", "comments only", "garbled", "not s-parameters", "frequency backwards"],
)
def test_bad_touchstone_fails(tmp_path, text, message):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        sparams.read_touchstone(path, 2)


def test_touchstone_missing_file_or_wrong_port_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        sparams.read_touchstone(tmp_path / "absent.s4p", 4)
    with pytest.raises(MeasureError, match="ports"):
        sparams.read_touchstone(CASES / "truncated.s2p", 4)
