"""AC post against a run whose EMF is not 1 V, and the open trap's margin under the other band's tone"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent


# -22 dBm into 100 ohm, peak differential EMF, V
TONE_EMF = 71.0e-3


def write_run(folder, emf_volts, gain, load_ohm, trap_transfer=(0.5, 0.5), trap_bias=(0.6, 0.6)):
    """An ac.txt table as ac24 writes it: a flat gain and a resistive input of load_ohm differential,
    and trap nodes with flat transfers from the differential EMF, with the trap's bias beside it."""
    frequency = np.linspace(1e9, 7e9, 61)
    emf_p, emf_n = emf_volts / 2, -emf_volts / 2
    # 100 ohm differential source into the load
    input_volts = emf_volts * load_ohm / (load_ohm + 100)
    columns = {
        "v(out_p)": gain * emf_volts / 2, "v(out_n)": -gain * emf_volts / 2,
        "v(rf_p)": input_volts / 2, "v(rf_n)": -input_volts / 2,
        "v(emf_p)": emf_p, "v(emf_n)": emf_n,
        "trap_a": trap_transfer[0] * emf_volts, "trap_b": -trap_transfer[1] * emf_volts,
    }
    (folder / "trap_op.txt").write_text(f"trap_bias_a = {trap_bias[0]:.10e}\ntrap_bias_b = {trap_bias[1]:.10e}\n")
    header = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [f"{f:.9e} " + " ".join(f"{value:.9e} 0" for value in columns.values()) for f in frequency]
    (folder / "ac.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def run_post(folder, state):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_ac.py"), state],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)), done


@pytest.mark.parametrize("emf_volts", [0.5, 2.0])
def test_gain_and_match_follow_the_emf_of_the_run(tmp_path, emf_volts):
    print(f"post_ac on a run with {emf_volts} V of EMF")
    write_run(tmp_path, emf_volts, gain=10.0, load_ohm=300.0)
    code, figures, done = run_post(tmp_path, "24")
    assert code == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["isolation_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(200 / 400), abs=1e-6)


def test_run_without_its_emf_fails(tmp_path):
    write_run(tmp_path, 1.0, gain=10.0, load_ohm=300.0)
    text = (tmp_path / "ac.txt").read_text().replace("v(emf_n) v(emf_n)", "v(other) v(other)")
    (tmp_path / "ac.txt").write_text(text)
    code, figures, done = run_post(tmp_path, "24")
    assert code != 0 and "v(emf_n)" in done.stderr
    assert not figures


# unequal nodes in both orders, so that a worst taken from one node only shows
@pytest.mark.parametrize("transfer, bias", [((2.0, 0.5), (0.6, 0.6)), ((0.5, 2.0), (0.6, 0.6)), ((1.0, 1.0), (0.6, 0.1))])
def test_trap_margin_is_the_least_node_bias_less_its_swing(tmp_path, transfer, bias):
    print(f"post_ac on trap transfers {transfer} and biases {bias} V")
    write_run(tmp_path, 2.0, gain=10.0, load_ohm=300.0, trap_transfer=transfer, trap_bias=bias)
    code, figures, done = run_post(tmp_path, "24")
    assert code == 0, done.stderr
    expected = min(volts - TONE_EMF * gain for volts, gain in zip(bias, transfer))
    assert figures["trap_tone_min_v"] == pytest.approx(expected, abs=1e-4)


def test_run_without_the_trap_bias_fails(tmp_path):
    write_run(tmp_path, 1.0, gain=10.0, load_ohm=300.0)
    (tmp_path / "trap_op.txt").unlink()
    code, figures, done = run_post(tmp_path, "24")
    assert code != 0 and "trap_op.txt" in done.stderr
    assert not figures


def test_run_without_a_trap_node_fails(tmp_path):
    write_run(tmp_path, 1.0, gain=10.0, load_ohm=300.0)
    text = (tmp_path / "ac.txt").read_text().replace("trap_b trap_b", "other other")
    (tmp_path / "ac.txt").write_text(text)
    code, figures, done = run_post(tmp_path, "24")
    assert code != 0 and "trap_b" in done.stderr
    assert not figures


def test_five_gigahertz_state_has_no_trap_figure(tmp_path):
    # The trap is closed in the 5.2 GHz state, so ac52 writes no trap columns.
    write_run(tmp_path, 1.0, gain=10.0, load_ohm=300.0)
    (tmp_path / "trap_op.txt").unlink()
    code, figures, done = run_post(tmp_path, "52")
    assert code == 0, done.stderr
    assert "trap_tone_min_v" not in figures and "gain_db" in figures


def test_trap_margin_of_a_simulated_node(run_deck):
    # Each output side carries 10 x 0.375 V for 1 V of differential EMF, and each node follows it
    # through 53 ohm against 20 kohm: a swing of 3.75 x 71.0 mV on a bias of 0.6 V.
    folder = run_deck("trap_transfer.sp")
    code, figures, done = run_post(folder, "24")
    assert code == 0, done.stderr
    reactance = 1 / (2 * np.pi * 5.25e9 * 0.57e-12)
    follows = 20e3 / abs(20e3 - 1j * reactance)
    assert figures["trap_tone_min_v"] == pytest.approx(0.6 - TONE_EMF * 3.75 * follows, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(7.5), abs=1e-3)
