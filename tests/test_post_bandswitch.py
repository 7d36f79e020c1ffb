"""Bandswitch post on a run with known gains and settling"""

import numpy as np
import pytest

import post_runner

TONES = (2.44e9, 5.25e9)
TIME_CONSTANT = 20e-9

# selected gains of 20 dB, other band 0 dB, each state starting from the last
EVENTS = [(0.0, (1.0, 1.0), (10.0, 1.0)), (220e-9, (10.0, 1.0), (1.0, 10.0)), (440e-9, (1.0, 10.0), (10.0, 1.0))]


def gains_at(time, time_constants):
    """Linear gain of each tone against time, each change an exponential with its own time constant."""
    gains = np.zeros((2, time.size))
    for (start, before, after), constant in zip(EVENTS, time_constants):
        inside = time >= start
        for tone in range(2):
            gains[tone, inside] = after[tone] + (before[tone] - after[tone]) * np.exp(-(time[inside] - start) / constant)
    return gains


def write_run(folder, time_constants):
    time = np.append(np.arange(0, 660e-9 - 1e-12, 9e-12), 660e-9)
    gains = gains_at(time, time_constants)
    carriers = [np.cos(2 * np.pi * f * time) for f in TONES]
    emf = 4.472e-3 * (carriers[0] + carriers[1])
    output = 4.472e-3 * (gains[0] * carriers[0] + gains[1] * carriers[1])
    rows = np.column_stack([time, emf / 2, -emf / 2, output / 2, -output / 2])
    np.savetxt(folder / "tones.txt", rows, fmt="%.9e", header="time v(emf_p) v(emf_n) v(out_p) v(out_n)", comments="")


def run_post(folder):
    return post_runner.run_post("post_bandswitch.py", folder)


def expected_ns(before, after, constant):
    """Time until an exponential from before to after comes within 0.5 dB of after."""
    edge = after * 10 ** (-0.5 / 20) if before < after else after * 10 ** (0.5 / 20)
    return 1e9 * constant * np.log((before - after) / (edge - after))


def test_settling_of_each_change_is_read_in_its_own_state(tmp_path):
    # unequal time constants, so that a figure taken from the wrong state shows
    constants = (10e-9, 20e-9, 30e-9)
    print("bandswitch post on a synthetic run")
    write_run(tmp_path, constants)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["margin_db"] == pytest.approx(4.0, abs=0.01)
    # the 2 ns windows end up to one window after the crossing
    for name, (_, before, after), constant in zip(["settle_powerup_ns", "settle_to52_ns", "settle_to24_ns"], EVENTS, constants):
        selected = 0 if after[0] > after[1] else 1
        target = expected_ns(before[selected], after[selected], constant)
        assert target - 0.5 <= figures[name] <= target + 2.5, name


def test_state_still_drifting_reads_its_length(tmp_path):
    write_run(tmp_path, (10e-9, 150e-9, 30e-9))
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_to52_ns"] == pytest.approx(220.0)
    assert "lower bound" in done.stdout


def test_missing_run_fails(tmp_path):
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and not figures
