"""Compression post on sweeps of a known cubic stage"""

import numpy as np
import pytest

import post_runner

# staircase of the deck: -40 dBm for 60 ns, then -30 to -8 dBm, each rising in 1 ns and held 19 ns
LEVELS = [-40] + list(range(-30, -7))

# gain of 20 dB and the input P1dB of each state, dBm
GAIN = 10.0
P1DB = {"2g4": -19.4, "5g2": -24.6}
FREQUENCY = {"2g4": 2.44e9, "5g2": 5.25e9}
STEP = {"2g4": 20e-12, "5g2": 9.5e-12}

SWITCHES = ["unit1_gate_drain", "unit1_gate_source", "unit8_gate_drain", "unit8_gate_source"]


def staircase(time):
    corners_time, corners_level = [0.0, 60e-9], [-40.0, -40.0]
    for index, level in enumerate(LEVELS[1:]):
        start = 60e-9 + 20e-9 * index
        corners_time += [start + 1e-9, start + 20e-9]
        corners_level += [level, level]
    return np.interp(time, corners_time, corners_level), np.array(corners_time[::2])


def cubic(p1db_dbm):
    """Cubic coefficient that puts a stage of GAIN 1 dB down at p1db_dbm of EMF."""
    peak = np.sqrt(0.8 * 10 ** (p1db_dbm / 10))
    return (1 - 10 ** (-1 / 20)) * 4 / 3 * GAIN / peak ** 2


def write_sweep(folder, state, compresses=True, drift_db_per_ns=0.0):
    step = STEP[state]
    time = np.arange(0, 520e-9 + step / 2, step)
    power, starts = staircase(time)
    emf = np.sqrt(0.8 * 10 ** (power / 10)) * np.sin(2 * np.pi * FREQUENCY[state] * time)
    output = GAIN * emf - (cubic(P1DB[state]) * emf ** 3 if compresses else 0.0)

    # gain creeping up inside each step, for the drift check
    since = time - starts[np.searchsorted(starts, time, side="right") - 1]
    output = output * 10 ** (drift_db_per_ns * since / 1e-9 / 20)

    # device voltages that follow the output
    columns = {
        "v(power)": power, "emf": emf, "output": output,
        "cascode_p": 0.85 + 0.5 * output, "cascode_n": 0.85 - 0.5 * output,
        "input_p": 0.25 + 0.1 * output, "input_n": 0.25 - 0.1 * output,
        "vg1": np.full_like(time, 0.58), "vcas": np.full_like(time, 0.99),
    }
    if state == "5g2":
        for name in SWITCHES:
            columns[name] = -0.6 - 0.25 * output
    rows = np.column_stack([time] + list(columns.values()))
    name = "sweep24.txt" if state == "2g4" else "sweep52.txt"
    np.savetxt(folder / name, rows, fmt="%.10e", header=" ".join(["time"] + list(columns)), comments="")


def fundamental_gain_db(state, level):
    """Gain of the cubic stage's fundamental at level dBm."""
    peak = np.sqrt(0.8 * 10 ** (level / 10))
    return float(20 * np.log10(GAIN - 0.75 * cubic(P1DB[state]) * peak ** 2))


def output_peak(state, level):
    """Peak of the cubic stage's output over one period at level dBm."""
    emf = np.sqrt(0.8 * 10 ** (level / 10)) * np.sin(np.linspace(0, 2 * np.pi, 20001))
    return float(np.max(np.abs(GAIN * emf - cubic(P1DB[state]) * emf ** 3)))


def run_post(folder):
    return post_runner.run_post("records/post_p1db.py", folder)


def test_known_compression_points_and_voltages(tmp_path):
    write_sweep(tmp_path, "2g4")
    write_sweep(tmp_path, "5g2")
    result, found = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    for state in ("2g4", "5g2"):
        assert found[f"gain_small_{state}_db"] == pytest.approx(fundamental_gain_db(state, -40), abs=0.005)
        assert found[f"p1db_{state}_dbm"] == pytest.approx(P1DB[state], abs=0.1)
        assert found[f"p1db_step_{state}_dbm"] == np.ceil(P1DB[state])

    # voltages at -22 dBm and at the compressed step
    assert found["gain_m22_2g4_db"] == pytest.approx(fundamental_gain_db("2g4", -22), abs=0.005)
    assert found["cascode_vds_max_m22_2g4_v"] == pytest.approx(0.85 + 0.5 * output_peak("2g4", -22), abs=2e-3)
    assert found["cascode_vds_min_m22_2g4_v"] == pytest.approx(0.85 - 0.5 * output_peak("2g4", -22), abs=2e-3)
    assert found["input_vds_max_p1db_2g4_v"] == pytest.approx(0.25 + 0.1 * output_peak("2g4", -19), abs=2e-3)
    assert found["unit8_gate_source_max_p1db_5g2_v"] == pytest.approx(0.6 + 0.25 * output_peak("5g2", -24), abs=2e-3)
    assert "unit1_gate_drain_max_m22_2g4_v" not in found


def test_sweep_that_never_compresses_fails(tmp_path):
    write_sweep(tmp_path, "2g4", compresses=False)
    write_sweep(tmp_path, "5g2")
    result, found = run_post(tmp_path)
    assert result.returncode != 0
    assert "no compression point" in result.stderr
    assert "p1db_2g4_dbm" not in found


def test_gain_drifting_inside_its_steps_fails(tmp_path):
    write_sweep(tmp_path, "2g4", drift_db_per_ns=0.03)
    write_sweep(tmp_path, "5g2")
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "drifts" in result.stderr


def test_missing_table_fails(tmp_path):
    write_sweep(tmp_path, "2g4")
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "sweep52.txt" in result.stderr
