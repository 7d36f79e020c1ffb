"""Off-state bias post on runs with known settling, switch and trap voltages"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
MID = 0.6
TIME_CONSTANT = 10e-9
TONE_CHANGE = 50e-9
SWING = 0.4
TRAP_CHANGE = 5e-9
TRAP_STOP = 170e-9


def write_settle(folder, log="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"):
    """Bias and nodes rise from power-up, fall at 400 ns and rise again at 500 ns, each with one time constant.

    The simulator log beside them holds the operating points' notes as log gives them.
    """
    (folder / "run.log").write_text("Circuit: * run at tt\n" + log + "No. of Data Rows : 25001\n")
    time = np.linspace(0, 900e-9, 9001)
    values = np.zeros_like(time)
    rise = time < 400e-9
    values[rise] = MID * (1 - np.exp(-time[rise] / TIME_CONSTANT))
    low = (time >= 400e-9) & (time < 500e-9)
    values[low] = MID * np.exp(-(time[low] - 400e-9) / TIME_CONSTANT)
    back = time >= 500e-9
    values[back] = MID * (1 - np.exp(-(time[back] - 500e-9) / TIME_CONSTANT))
    final = np.full_like(time, MID)
    rows = np.column_stack([time, values, values, values, values, final, final])
    np.savetxt(folder / "settle.txt", rows, fmt="%.9e", header="time mid node_a node_b node_far mid_final node_final",
               comments="")


def write_tone(folder, opens_after, stop=250e-9):
    """Switch gate falls opens_after the change; nodes swing about MID in anti-phase once it is off."""
    time = np.linspace(0, stop, int(stop / 10e-12) + 1)
    opened = TONE_CHANGE + opens_after
    gate = np.where(time < opened, 1.2, 0.0)
    carrier = SWING * np.sin(2 * np.pi * 5.25e9 * time)
    on = time < opened
    node_a = np.where(on, 0.0, MID + carrier)
    node_b = np.where(on, 0.0, MID - carrier)
    output = 4 * carrier
    rows = np.column_stack([time, node_a, node_b, gate, gate - node_a, gate - node_b, output])
    np.savetxt(folder / "tone.txt", rows, fmt="%.9e",
               header="time node_a node_b gate gate_drain gate_source output", comments="")


def write_trap(folder, opens_after, swings=(0.3, 0.2), stop=TRAP_STOP):
    """Trap gate falls opens_after the change into 2.4 GHz; nodes swing about MID with their own swings once open.

    Before the opening the nodes dip to -0.2 V under the on switch, which the figures must leave out.
    """
    time = np.linspace(0, stop, int(round(stop / 20e-12)) + 1)
    opened = TRAP_CHANGE + opens_after
    gate = np.where(time < opened, 1.2, 0.0)
    carrier = np.sin(2 * np.pi * 2.44e9 * time)
    before = (time >= TRAP_CHANGE) & (time < opened)
    node_a = np.where(time < opened, 0.0, MID + swings[0] * carrier)
    node_b = np.where(time < opened, 0.0, MID - swings[1] * carrier)
    node_a[before] = -0.2
    node_b[before] = -0.2
    output = 4 * carrier
    rows = np.column_stack([time, node_a, node_b, gate, gate - node_a, gate - node_b, output])
    np.savetxt(folder / "trap.txt", rows, fmt="%.9e",
               header="time node_a node_b gate gate_drain gate_source output", comments="")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    print(f"running post_offbias on {folder}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post_offbias.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def test_known_settling_and_switch_voltages(tmp_path):
    write_settle(tmp_path)
    write_tone(tmp_path, opens_after=40e-9)
    write_trap(tmp_path, opens_after=60e-9)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)

    # 5% of final is three time constants
    for name in ("mid_settle_powerup_ns", "node_settle_powerup_ns", "mid_settle_to52_ns", "node_settle_to52_ns"):
        assert found[name] == pytest.approx(3 * TIME_CONSTANT * 1e9, abs=0.3)

    # least node MID - SWING, largest gate-to-node MID + SWING once off
    assert found["node_min_v"] == pytest.approx(MID - SWING, abs=0.01)
    assert found["gate_node_max_v"] == pytest.approx(MID + SWING, abs=0.01)

    # the open trap: least node MID less the larger swing, largest gate-to-node MID and the larger swing
    assert found["trap_node_min_v"] == pytest.approx(MID - 0.3, abs=0.01)
    assert found["trap_gate_node_max_v"] == pytest.approx(MID + 0.3, abs=0.01)


# unequal swings in both orders, so that a worst taken from one node only shows
@pytest.mark.parametrize("swings", [(0.5, 0.2), (0.2, 0.5)])
def test_worst_of_the_open_trap(tmp_path, swings):
    write_settle(tmp_path)
    write_tone(tmp_path, opens_after=40e-9)
    write_trap(tmp_path, opens_after=100e-9, swings=swings)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["trap_node_min_v"] == pytest.approx(MID - 0.5, abs=0.01)
    assert found["trap_gate_node_max_v"] == pytest.approx(MID + 0.5, abs=0.01)


# a trap that never opens, one that opens 40 ns before the run ends, and a run cut short
@pytest.mark.parametrize("options, message", [
    ({"opens_after": 200e-9}, "never fell"),
    ({"opens_after": 125e-9}, "after the switch opened"),
    ({"opens_after": 60e-9, "stop": 160e-9}, "before"),
])
def test_trap_run_without_an_open_trap_window_fails(tmp_path, options, message):
    write_settle(tmp_path)
    write_tone(tmp_path, opens_after=40e-9)
    write_trap(tmp_path, **options)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not figures(done.stdout)


def test_missing_trap_run_fails(tmp_path):
    write_settle(tmp_path)
    write_tone(tmp_path, opens_after=40e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "trap.txt" in done.stdout + done.stderr
    assert not figures(done.stdout)


# a gate that never falls, and one that falls 20 ns before the run ends
@pytest.mark.parametrize("opens_after, message", [(400e-9, "never fell"), (180e-9, "after the switch opened")])
def test_tone_run_without_an_open_switch_window_fails(tmp_path, opens_after, message):
    write_settle(tmp_path)
    write_tone(tmp_path, opens_after=opens_after)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_missing_tone_run_fails(tmp_path):
    write_settle(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0


def test_tone_run_from_a_failed_operating_point_fails(tmp_path):
    print("running post_offbias on a log whose operating point fell back to a transient one")
    write_settle(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    write_tone(tmp_path, opens_after=40e-9)
    write_trap(tmp_path, opens_after=60e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "did not converge" in done.stdout + done.stderr
