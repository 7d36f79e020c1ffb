"""Wake-up post on runs with known wake times"""

import numpy as np
import pytest

import post_runner

TONES = (2.44e9, 5.25e9)
ENABLE = 10e-9
STOP = 230e-9

# linear gains of the two tones: powered down, then each band's selected and other tone awake
OFF_GAIN = 0.01
AWAKE = {"24": (10.0, 1.0), "52": (1.0, 10.0)}

CONVERGED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
POWERED_DOWN = {"supply": 1.08, "vg1": 1.2e-4, "vcas": 1.1e-4, "reference": 0.56, "switch_gate": 1.08, "switch_bias": 1.1e-4}


def write_op(folder, log=CONVERGED_LOG, **changes):
    """The simulator log and the operating point as the wake decks print it."""
    (folder / "run.log").write_text("Circuit: * run at ss_hot\n" + log + "No. of Data Rows : 24212\n")
    values = dict(POWERED_DOWN, **changes)
    (folder / "wake_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def write_tones(folder, band, constants, stop=STOP, extra=0.0):
    """Both tones' gains rise from OFF_GAIN at ENABLE, each tone with its own time constant."""
    time = np.append(np.arange(0, stop - 1e-12, 9e-12), stop)
    carriers = [np.cos(2 * np.pi * f * time) for f in TONES]
    output = np.zeros_like(time)
    for carrier, awake, constant in zip(carriers, AWAKE[band], constants):
        gain = np.full_like(time, OFF_GAIN)
        rising = time >= ENABLE
        gain[rising] = awake + (OFF_GAIN - awake) * np.exp(-(time[rising] - ENABLE) / constant)
        output += 4.472e-3 * gain * carrier
    # a tone that the fit does not know, to void the run
    output += extra * np.cos(2 * np.pi * 3.7e9 * time)
    emf = 4.472e-3 * (carriers[0] + carriers[1])
    rows = np.column_stack([time, emf / 2, -emf / 2, output / 2, -output / 2])
    np.savetxt(folder / "tones.txt", rows, fmt="%.9e", header="time v(emf_p) v(emf_n) v(out_p) v(out_n)", comments="")


def write_run(folder, band, constants, **tone_options):
    write_op(folder)
    write_tones(folder, band, constants, **tone_options)


def run_post(folder, band):
    return post_runner.run_post("post_wake.py", folder, band)


def expected_ns(before, after, constant):
    """Time from ENABLE until an exponential from before to after comes within 0.5 dB of after."""
    edge = after * 10 ** (-0.5 / 20)
    return 1e9 * constant * np.log((before - after) / (edge - after))


# The other tone settles with another time constant, so that a figure read from it shows.
@pytest.mark.parametrize("band, selected, constants", [("24", 0, (20e-9, 5e-9)), ("52", 1, (5e-9, 30e-9))])
def test_known_wake_time(tmp_path, band, selected, constants):
    write_run(tmp_path, band, constants)
    done, figures = run_post(tmp_path, band)
    assert done.returncode == 0, done.stdout + done.stderr
    target = expected_ns(OFF_GAIN, AWAKE[band][selected], constants[selected])
    # the 2 ns windows end up to one window after the crossing
    assert target - 0.5 <= figures["wake_ns"] <= target + 2.5


def test_run_that_never_settles_reads_its_length(tmp_path):
    write_run(tmp_path, "24", (150e-9, 5e-9))
    done, figures = run_post(tmp_path, "24")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["wake_ns"] == pytest.approx(220.0)
    assert "lower bound" in done.stdout


# a residual near the tones, a wake into the other band, a table cut short
@pytest.mark.parametrize("written, options, message", [
    ("24", {"extra": 4.472e-3}, "void"),
    ("52", {}, "did not wake into the 2.4 GHz state"),
    ("24", {"stop": 200e-9}, "before"),
])
def test_bad_runs_fail(tmp_path, written, options, message):
    time_constants = (20e-9, 20e-9) if written == "52" else (20e-9, 5e-9)
    write_run(tmp_path, written, time_constants, **options)
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_missing_table_fails(tmp_path):
    write_op(tmp_path)
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and "tones.txt" in done.stderr
    assert not figures


def test_table_cut_inside_a_row_fails(tmp_path):
    write_run(tmp_path, "24", (20e-9, 5e-9))
    text = (tmp_path / "tones.txt").read_text()
    (tmp_path / "tones.txt").write_text(text[:len(text) // 2])
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("changes, message", [
    ({"vg1": 0.55}, "not powered down"),
    ({"vcas": 0.62}, "not powered down"),
    ({"reference": 1.07}, "not on its diode"),
    ({"switch_gate": 0.0}, "not the powered-down driver"),
    ({"switch_bias": 0.54}, "not the powered-down driver"),
])
def test_operating_point_that_is_not_powered_down_fails(tmp_path, changes, message):
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    write_op(tmp_path, **changes)
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and message in done.stderr
    assert not figures


def test_operating_point_from_a_transient_fails(tmp_path):
    write_tones(tmp_path, "24", (20e-9, 5e-9))
    write_op(tmp_path, log=CONVERGED_LOG.replace("completed", "failed") + "Note: Starting true gmin stepping\n"
             "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
             "Note: Transient op started\nNote: Transient op finished successfully\n")
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and "did not converge" in done.stderr
    assert not figures


@pytest.mark.parametrize("missing", ["run.log", "wake_op.txt"])
def test_missing_operating_point_record_fails(tmp_path, missing):
    write_run(tmp_path, "24", (20e-9, 5e-9))
    (tmp_path / missing).unlink()
    done, figures = run_post(tmp_path, "24")
    assert done.returncode != 0 and missing in done.stderr
    assert not figures


def test_unknown_band_fails(tmp_path):
    write_run(tmp_path, "24", (20e-9, 5e-9))
    done, figures = run_post(tmp_path, "33")
    assert done.returncode != 0 and not figures
