"""Wake-signal post on runs with known switch and trap voltages"""

import numpy as np
import pytest

import post_runner

ENABLE = 10e-9
DISABLE = 160e-9
STOP = 170e-9
SUPPLY = 1.2
MID = 0.6
TRAP_ENABLE = 5e-9
TRAP_STOP = 170e-9

CONVERGED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
POWERED_DOWN = {"supply": SUPPLY, "vg1": 1.0e-4, "vcas": 1.0e-4, "reference": 0.54, "switch_gate": SUPPLY, "switch_bias": 1.0e-4}
TRAP_CLOSED = {"supply": SUPPLY, "vg1": 1.0e-4, "vcas": 1.0e-4, "trap_gate": SUPPLY, "trap_bias": 1.0e-4}


def write_op(folder, log=CONVERGED_LOG, trap=None, **changes):
    """The simulator log and both runs' operating points as the deck prints them, and a trap run that
    opens 60 ns after enable unless trap is False."""
    (folder / "run.log").write_text("Circuit: * run at tt\n" + log + "No. of Data Rows : 26001\n")
    values = dict(POWERED_DOWN, **changes)
    (folder / "wake_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    values = dict(TRAP_CLOSED, **(trap or {}))
    (folder / "trap_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    if trap is not False:
        write_trap(folder)


def write_trap(folder, opens_after=60e-9, swings=(0.3, 0.2), stop=TRAP_STOP):
    """Trap gate at the supply until it opens; nodes swing about MID at 2.44 GHz once it is open.

    Before the opening the nodes dip to -0.2 V under the on switch, which the figures must leave out.
    """
    time = np.linspace(0, stop, int(round(stop / 20e-12)) + 1)
    opened = TRAP_ENABLE + opens_after
    carrier = np.sin(2 * np.pi * 2.44e9 * time)
    is_open = time >= opened
    gate = np.where(is_open, 0.0, SUPPLY)
    nodes = []
    for sign, swing in zip((1, -1), swings):
        node = np.where(is_open, MID + sign * swing * carrier, 0.0)
        node[(time >= TRAP_ENABLE) & ~is_open] = -0.2
        nodes.append(node)
    output = 4 * carrier
    rows = np.column_stack([time, nodes[0], nodes[1], gate, gate - nodes[0], gate - nodes[1], output])
    np.savetxt(folder / "trap.txt", rows, fmt="%.9e", header="time node_a node_b gate gate_drain gate_source output",
               comments="")


def write_tone(folder, opens_after=40e-9, swings=(0.4, 0.3), asleep_swing=0.0, closes=DISABLE, stop=STOP):
    """Gate at the supply until it opens; nodes swing about MID with their own swings while it is open.

    Before the opening the nodes dip to -0.2 V, which the figures must leave out. After power-down
    the gate is at the supply and the nodes swing by asleep_swing about 0 V.
    """
    time = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    opened = ENABLE + opens_after
    carrier = np.sin(2 * np.pi * 5.25e9 * time)
    is_open = (time >= opened) & (time < closes)
    before = (time >= ENABLE) & (time < opened)
    gate = np.where(is_open, 0.0, SUPPLY)
    nodes = []
    for sign, swing in zip((1, -1), swings):
        node = np.where(is_open, MID + sign * swing * carrier, sign * asleep_swing * carrier)
        node[before] = -0.2
        nodes.append(node)
    output = 4 * carrier
    rows = np.column_stack([time, nodes[0], nodes[1], gate, gate - nodes[0], gate - nodes[1], output])
    np.savetxt(folder / "tone.txt", rows, fmt="%.9e", header="time node_a node_b gate gate_drain gate_source output",
               comments="")


def run_post(folder):
    return post_runner.run_post("post_wake_signal.py", folder)


# unequal swings in both orders, so that a worst taken from one node only shows
@pytest.mark.parametrize("swings", [(0.7, 0.5), (0.5, 0.7)])
def test_worst_of_the_open_switch(tmp_path, swings):
    write_op(tmp_path)
    write_tone(tmp_path, swings=swings, asleep_swing=0.01)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    # least node MID less the larger swing, largest gate-to-node MID and the larger swing
    assert figures["node_min_v"] == pytest.approx(MID - max(swings), abs=0.005)
    assert figures["gate_node_max_v"] == pytest.approx(MID + max(swings), abs=0.005)


# unequal swings in both orders, so that a worst taken from one node only shows
@pytest.mark.parametrize("swings", [(0.45, 0.25), (0.25, 0.45)])
def test_worst_of_the_open_trap(tmp_path, swings):
    write_op(tmp_path)
    write_tone(tmp_path)
    write_trap(tmp_path, opens_after=100e-9, swings=swings)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["trap_node_min_v"] == pytest.approx(MID - 0.45, abs=0.005)
    assert figures["trap_gate_node_max_v"] == pytest.approx(MID + 0.45, abs=0.005)
    # the switch figures stay the bank's own
    assert figures["node_min_v"] == pytest.approx(MID - 0.4, abs=0.005)


# a trap that never opens, one that opens 45 ns before the run ends, and a run cut short
@pytest.mark.parametrize("options, message", [
    ({"opens_after": 200e-9}, "never fell"),
    ({"opens_after": 120e-9}, "after the switch opened"),
    ({"stop": 160e-9}, "before"),
])
def test_trap_run_without_an_open_trap_window_fails(tmp_path, options, message):
    write_op(tmp_path)
    write_tone(tmp_path)
    write_trap(tmp_path, **options)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_missing_trap_run_fails(tmp_path):
    write_op(tmp_path, trap=False)
    write_tone(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "trap.txt" in done.stderr
    assert not figures


@pytest.mark.parametrize("changes, message", [({"vcas": 0.4}, "not powered down"), ({"trap_bias": 0.5}, "closed trap"),
                                              ({"trap_gate": 0.0}, "closed trap")])
def test_trap_run_that_is_not_powered_down_fails(tmp_path, changes, message):
    write_op(tmp_path, trap=changes)
    write_tone(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_switch_on_again_after_power_down_is_left_out(tmp_path):
    # After power-down the switch is on, its gate at the supply and its nodes about 0 V, which
    # would read -0.05 V and 1.25 V if the figures held it.
    write_op(tmp_path)
    write_tone(tmp_path, swings=(0.3, 0.2), asleep_swing=0.05)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["node_min_v"] == pytest.approx(MID - 0.3, abs=0.005)
    assert figures["gate_node_max_v"] == pytest.approx(MID + 0.3, abs=0.005)


@pytest.mark.parametrize("options, message", [
    ({"opens_after": 250e-9}, "never fell"),
    ({"opens_after": 105e-9}, "after it opened"),
    ({"closes": STOP + 1e-9}, "did not enter power-down"),
])
def test_run_without_an_open_switch_window_fails(tmp_path, options, message):
    write_op(tmp_path)
    write_tone(tmp_path, **options)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_truncated_table_fails(tmp_path):
    write_op(tmp_path)
    write_tone(tmp_path, stop=165e-9)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "before" in done.stderr
    assert not figures


def test_missing_table_fails(tmp_path):
    write_op(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "tone.txt" in done.stderr
    assert not figures


@pytest.mark.parametrize("changes, message", [({"vg1": 0.55}, "not powered down"), ({"switch_gate": 0.0}, "driver")])
def test_operating_point_that_is_not_powered_down_fails(tmp_path, changes, message):
    write_op(tmp_path, **changes)
    write_tone(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_operating_point_from_a_transient_fails(tmp_path):
    write_op(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    write_tone(tmp_path)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "did not converge" in done.stderr
    assert not figures
