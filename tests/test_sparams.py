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


def data_values(path):
    """Every number after the option line, in file order."""
    values = []
    for line in path.read_text().splitlines():
        line = line.split("!", 1)[0].strip()
        if line and not line.startswith("#"):
            values.extend(float(token) for token in line.split())
    return values


def test_touchstone_files_keep_the_standard_order(tmp_path):
    # a two-port is written S11 S21 S12 S22, larger ones row by row, so S21 and S12 stay apart
    two = network([[0.1 + 0.2j, 0.03 - 0.04j], [4.0 + 0.5j, -0.6 + 0.7j]], frequency=(1e9,))
    sparams.write_touchstone(two, tmp_path / "stage.s2p")
    assert data_values(tmp_path / "stage.s2p") == pytest.approx([1e9, 0.1, 0.2, 4.0, 0.5, 0.03, -0.04, -0.6, 0.7])

    s = np.arange(16).reshape(4, 4) * (0.01 + 0.002j) + 0.001
    sparams.write_touchstone(network(s, frequency=(1e9,)), tmp_path / "amplifier.s4p")
    values = data_values(tmp_path / "amplifier.s4p")
    assert values[0] == pytest.approx(1e9)
    assert np.array(values[1::2]) + 1j * np.array(values[2::2]) == pytest.approx(s.ravel())


def test_touchstone_round_trip_keeps_unequal_values_and_header(tmp_path):
    rng = np.random.default_rng(11)
    for ports, z0 in ((2, 50.0), (4, 100.0)):
        frequency = skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="hz")
        known = skrf.Network(frequency=frequency, s=rng.normal(size=(3, ports, ports, 2)) @ [1, 1j], z0=z0)
        path = tmp_path / f"known.s{ports}p"
        sparams.write_touchstone(known, path, comments=["corduo test network"])
        back = sparams.read_touchstone(path, ports)
        assert back.s == pytest.approx(known.s, abs=1e-15)
        assert back.f == pytest.approx(known.f)
        assert np.all(back.z0 == z0)
        assert "corduo test network" in back.comments
        assert back.s[:, 1, 0] != pytest.approx(back.s[:, 0, 1])


def formatted(s, frequency, form, unit):
    """A Touchstone 1.0 text of s in one form and unit, with four pairs at most to a line."""
    scale = {"HZ": 1.0, "MHZ": 1e6, "GHZ": 1e9}[unit]
    ports = s.shape[-1]
    order = [(0, 0), (1, 0), (0, 1), (1, 1)] if ports == 2 else [(i, j) for i in range(ports) for j in range(ports)]
    lines = [f"! written in {form} by a test", f"# {unit} S {form} R 50"]
    for f, matrix in zip(frequency, s):
        pairs = []
        for i, j in order:
            value = matrix[i, j]
            if form == "RI":
                pairs.append(f"{value.real:.15g} {value.imag:.15g}")
            else:
                magnitude = abs(value) if form == "MA" else 20 * np.log10(abs(value))
                pairs.append(f"{magnitude:.15g} {np.degrees(np.angle(value)):.15g}")
        chunks = [pairs[start:start + 4] for start in range(0, len(pairs), 4)]
        lines.append(f"{f / scale:.15g} " + " ".join(chunks[0]))
        lines.extend("  " + " ".join(chunk) for chunk in chunks[1:])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ports", [2, 4])
@pytest.mark.parametrize("form", ["RI", "MA", "DB"])
@pytest.mark.parametrize("unit", ["HZ", "MHZ", "GHZ"])
def test_touchstone_from_another_writer_is_read(tmp_path, ports, form, unit):
    frequency = np.array([2.44e9, 5.25e9])
    s = np.random.default_rng(ports).normal(size=(2, ports, ports, 2)) @ [0.5, 0.5j]
    path = tmp_path / f"other.s{ports}p"
    path.write_text(formatted(s, frequency, form, unit))
    result = sparams.read_touchstone(path, ports)
    assert result.f == pytest.approx(frequency)
    assert result.s == pytest.approx(s, abs=1e-12)


@pytest.mark.parametrize(
    "case, ports, message",
    [
        ("truncated.s2p", 2, "truncated"),
        ("one_pair.s2p", 2, "truncated"),
        ("last_frequency_lost.s2p", 2, "truncated"),
        ("truncated.s4p", 4, "truncated"),
    ],
    ids=["last point cut short", "only point cut to one pair", "last point without its frequency", "four-port point without a row"],
)
def test_truncated_cases_fail(case, ports, message):
    with pytest.raises(MeasureError, match=message):
        sparams.read_touchstone(CASES / case, ports)


GOOD_POINT = "1.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("# HZ S RI R 50\n" + GOOD_POINT + "2.0e9\n", "truncated"),
        ("# HZ S RI R 50\n1.0e9 0.1 0 0.5 0\n2.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n3.0e9 0.1 0 0.5 0 0.01 0 0.2 0\n", "truncated"),
        ("# HZ S RI R 50\n1.0e9 0.1 0 0.5 0 0.01 0 nan 0\n", "NaN"),
        ("# HZ S RI R 50\n1.0e9 0.1 0 0.5 0 0.01 0 inf 0\n", "NaN"),
        ("# HZ Z RI R 50\n" + GOOD_POINT, "not S"),
        ("# HZ G RI R 50\n" + GOOD_POINT, "not S"),
        ("# HZ S RI R 50 75\n" + GOOD_POINT, "one positive real value"),
        ("# HZ S RI R\n" + GOOD_POINT, "one positive real value"),
        ("# HZ S RI R -50\n" + GOOD_POINT, "one positive real value"),
        ("# HZ S RI R 0\n" + GOOD_POINT, "one positive real value"),
        ("# HZ S RI R 50+10j\n" + GOOD_POINT, "not a real number"),
        ("! Port Impedance 75 0 75 0\n# HZ S RI R 50\n" + GOOD_POINT, "differ"),
        ("! Port Impedance 75 0 50 0\n# HZ S RI R 50\n" + GOOD_POINT, "one real reference"),
        ("[Version] 2.0\n# HZ S RI R 50\n[Number of Ports] 2\n[Network Data]\n" + GOOD_POINT + "[End]\n", "Touchstone 2"),
        ("# HZ S RI R 50\n# HZ Y RI R 50\n" + GOOD_POINT, "second option line"),
        ("# HZ S XX R 50\n" + GOOD_POINT, "scikit-rf cannot read"),
    ],
    ids=["last point only a frequency", "first point cut short", "nan", "infinity", "z-parameters", "g-parameters",
         "two references", "reference missing", "negative reference", "zero reference", "complex reference",
         "port impedance comment", "unequal port impedance comments", "touchstone 2", "two option lines",
         "unknown format"],
)
def test_strict_touchstone_checks(tmp_path, text, message):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        sparams.read_touchstone(path, 2)


def test_touchstone_name_must_give_the_port_count(tmp_path):
    four = network(amplifier(), frequency=(1e9, 2e9))
    sparams.write_touchstone(four, tmp_path / "amplifier.s4p")
    for name in ("amplifier.txt", "amplifier.z4p", "amplifier.s4"):
        (tmp_path / name).write_text((tmp_path / "amplifier.s4p").read_text())
        with pytest.raises(MeasureError, match=r"ends in \.s4p"):
            sparams.read_touchstone(tmp_path / name, 4)

    # a four-port's data under a two-port's name does not make whole two-port points
    (tmp_path / "amplifier.s2p").write_text((tmp_path / "amplifier.s4p").read_text())
    with pytest.raises(MeasureError, match="truncated"):
        sparams.read_touchstone(tmp_path / "amplifier.s2p", 2)
    with pytest.raises(MeasureError, match="name says 2 ports"):
        sparams.read_touchstone(tmp_path / "amplifier.s2p", 4)


def test_touchstone_writer_refuses_what_it_cannot_write(tmp_path):
    with pytest.raises(MeasureError, match="name says 2 ports"):
        sparams.write_touchstone(network(amplifier()), tmp_path / "amplifier.s2p")
    bad = network(amplifier())
    bad.s[0, 0, 0] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sparams.write_touchstone(bad, tmp_path / "amplifier.s4p")
    mixed_references = network(amplifier())
    mixed_references.z0 = [50, 50, 100, 100]
    with pytest.raises(MeasureError, match="one real reference"):
        sparams.write_touchstone(mixed_references, tmp_path / "amplifier.s4p")
