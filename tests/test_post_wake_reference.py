"""Post of the wake-up record with the reference stopped, on runs with known wake times"""

import pytest

import post_runner
from test_post_wake import AWAKE, CONVERGED_LOG, OFF_GAIN, expected_ns, write_tones

SCRIPT = "records/post_wake_reference.py"

# the operating point with the reference stopped, as the deck prints it
POWERED_DOWN = {"supply": 1.2, "supply_current": 2.754e-8, "vg1": 1.5e-7, "vcas": 1.9e-7, "reference": 1.4e-5,
                "switch_gate": 1.2, "switch_bias": 6.5e-7}


def write_op(folder, log=CONVERGED_LOG, **changes):
    (folder / "run.log").write_text("Circuit: * run at tt\n" + log + "No. of Data Rows : 24212\n")
    values = dict(POWERED_DOWN, **changes)
    (folder / "wake_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def test_known_wake_time_and_supply_current(tmp_path):
    print("a 20 ns rise of the 2.4 GHz gain, with the 5.25 GHz tone settling in 5 ns")
    write_op(tmp_path)
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    target = expected_ns(OFF_GAIN, AWAKE["24"][0], 20e-9)
    # the 2 ns windows end up to one window after the crossing
    assert target - 0.5 <= figures["wake_ns"] <= target + 2.5
    assert figures["standby_ua"] == pytest.approx(0.02754)


def test_run_that_never_settles_reads_its_length(tmp_path):
    write_op(tmp_path)
    write_tones(tmp_path, "24", (150e-9, 5e-9))
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["wake_ns"] == pytest.approx(220.0)
    assert "lower bound" in done.stdout


@pytest.mark.parametrize("changes, message", [
    ({"vg1": 0.55}, "not powered down"),
    ({"reference": 0.52}, "not stopped"),
    ({"switch_bias": 0.54}, "not the powered-down driver"),
])
def test_operating_point_that_is_not_powered_down_with_the_reference_stopped_fails(tmp_path, changes, message):
    write_op(tmp_path, **changes)
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_failed_operating_point_and_wrong_band_fail(tmp_path):
    write_op(tmp_path, log=CONVERGED_LOG.replace("completed", "failed") + "Note: Transient op started\n")
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode != 0 and not figures
    write_op(tmp_path)
    write_tones(tmp_path, "52", (20e-9, 20e-9))
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode != 0 and "did not wake into the 2.4 GHz state" in done.stderr
    assert not figures


@pytest.mark.parametrize("missing", ["run.log", "wake_op.txt", "tones.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_op(tmp_path)
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    (tmp_path / missing).unlink()
    done, figures = post_runner.run_post(SCRIPT, tmp_path)
    assert done.returncode != 0 and missing in done.stderr
    assert not figures
