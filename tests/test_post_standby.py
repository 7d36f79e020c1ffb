"""Standby post on printed readings with known answers"""

import pytest

import post_runner


CONVERGED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_run(folder, op=2e-6, ramp=2e-6, entry=2e-6, gate=1e-4, cascode=1e-4, reference=0.52, on_current=10e-3,
              log=CONVERGED_LOG):
    """The simulator log and the three files that benches/standby.sp prints, in ngspice's 'name = value' form."""
    (folder / "run.log").write_text("Circuit: * run at tt\n" + log)
    (folder / "standby_op.txt").write_text(
        f"standby_op = {op:.10e}\ngate = {gate:.10e}\ncascode = {cascode:.10e}\nreference = {reference:.10e}\n")
    (folder / "standby_ramp.txt").write_text(f"standby_ramp = {ramp:.10e}\n")
    (folder / "standby_entry.txt").write_text(f"standby_entry = {entry:.10e}\non_current = {on_current:.10e}\n")


def run_post(folder):
    return post_runner.run_post("post_standby.py", folder)


@pytest.mark.parametrize("readings, largest", [
    ((2.0e-6, 2.1e-6, 1.95e-6), 2.1),
    ((2.1e-6, 1.95e-6, 2.0e-6), 2.1),
    ((1.95e-6, 2.0e-6, 2.1e-6), 2.1),
])
def test_largest_reading_in_microamps(tmp_path, readings, largest):
    print(f"post_standby on readings {readings} A")
    op, ramp, entry = readings
    write_run(tmp_path, op=op, ramp=ramp, entry=entry)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["standby_ua"] == pytest.approx(largest, rel=1e-6)


def test_feed_gates_creeping_after_entry_are_refused(tmp_path):
    # The feeds leaking 3 uA 200 ns after entry while the operating point reads 0.1 uA
    print("post_standby on a reading that depends on when it was taken")
    write_run(tmp_path, op=0.1e-6, ramp=0.1e-6, entry=3e-6)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "differ" in done.stderr
    assert "standby_ua" not in figures


def test_twelve_percent_apart_is_refused(tmp_path):
    write_run(tmp_path, op=2.0e-6, ramp=2.0e-6, entry=2.28e-6)
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "differ" in done.stderr


def test_nanoamp_wander_under_the_resolution_is_taken(tmp_path):
    # 4 nA apart at 20 nA, as the cold corners read
    write_run(tmp_path, op=0.017e-6, ramp=0.017e-6, entry=0.021e-6)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["standby_ua"] == pytest.approx(0.021, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    ({"gate": 0.45}, "not powered down"),
    ({"cascode": 0.70}, "not powered down"),
    ({"reference": 1.2}, "not on its diode"),
    ({"on_current": 50e-6}, "not the on state"),
    ({"entry": -2e-6}, "not a current into the pin"),
])
def test_wrong_states_are_refused(tmp_path, change, message):
    write_run(tmp_path, **change)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert "standby_ua" not in figures


def test_missing_and_garbled_readings_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "standby_ramp.txt").unlink()
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "standby_ramp.txt" in done.stderr
    write_run(tmp_path)
    (tmp_path / "standby_entry.txt").write_text("standby_entry = lost\n")
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "unparsed" in done.stderr


def test_failed_operating_point_is_refused(tmp_path):
    write_run(tmp_path, log=CONVERGED_LOG.replace("completed", "failed") + "Note: Transient op started\n")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "did not converge" in done.stderr
    assert "standby_ua" not in figures
