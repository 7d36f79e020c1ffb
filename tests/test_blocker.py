"""Blocker record: desensitisation pick, tone gain, drive and record files"""

import re

import numpy as np
import pytest

import post_runner
from measure import MeasureError, compression
from model import blocker



def load_post():
    return post_runner.load_script("records/post_blocker_spot.py")


def two_tone_run(gain, stop=20e-9, drift=0.0, extra=(), direction=blocker.DIRECTIONS["low"]):
    """EMF and output of a small tone and a blocker, the output at gain (dB) with extra tones added."""
    step = 1 / (max(direction.fitted) * 24)
    time = np.arange(0.0, stop + step / 2, step)
    signal = compression.peak_emf(blocker.SIGNAL_DBM)
    block = compression.peak_emf(-10.0)
    emf = signal * np.sin(2 * np.pi * direction.signal_frequency * time) \
        + block * np.sin(2 * np.pi * direction.blocker_frequency * time)
    scale = 10 ** ((gain + drift * time / stop) / 20)
    output = scale * signal * np.cos(2 * np.pi * direction.signal_frequency * time + 0.3) \
        + 0.5 * block * np.sin(2 * np.pi * direction.blocker_frequency * time)
    for frequency, amplitude in extra:
        output = output + amplitude * np.sin(2 * np.pi * frequency * time)
    return time, emf, output


def gains_of(drops, clear=20.0):
    """Gains of the small tone: clear without the blocker, then dropped by each drop."""
    return np.concatenate([[clear], clear - np.asarray(drops, float)])


def test_desense_of_a_known_curve():
    print("drop grows 0.25 dB a dB from -20 dBm, so 1 dB at -16 dBm")
    power = np.arange(-35.0, -4.5, 1.0)
    drop = 0.25 * np.clip(power + 20.0, 0.0, None)
    assert blocker.desense_power(power, gains_of(drop)) == pytest.approx(-16.0)


def test_desense_interpolates_between_steps():
    assert blocker.desense_power([-20.0, -15.0, -10.0], gains_of([0.2, 0.6, 1.4])) == pytest.approx(-12.5)


def test_desense_is_the_compression_pick_of_the_drops():
    print("the pick equals the old one, first drop at 1 dB and linear between steps, to the last bit")
    power = np.arange(-35.0, -4.99, 1.0)
    drop = 0.002 * np.exp((power + 35.0) / 4.3)
    gains = gains_of(drop, clear=20.4506)
    drops = gains[0] - gains[1:]
    index = int(np.nonzero(drops >= 1.0)[0][0])
    share = (1.0 - drops[index - 1]) / (drops[index] - drops[index - 1])
    assert blocker.desense_power(power, gains) == power[index - 1] + share * (power[index] - power[index - 1])


def test_desense_that_never_reaches_1_db_fails():
    power = np.arange(-35.0, -4.5, 1.0)
    with pytest.raises(MeasureError, match="never falls 1.0 dB"):
        blocker.desense_power(power, gains_of(np.linspace(0.0, 0.99, power.size)))


def test_desense_at_the_lowest_power_fails():
    with pytest.raises(MeasureError, match="already"):
        blocker.desense_power([-35.0, -30.0, -25.0], gains_of([1.2, 1.5, 2.0]))


def test_desense_after_a_gain_rise_fails():
    with pytest.raises(MeasureError, match="expands"):
        blocker.desense_power([-35.0, -30.0, -25.0], gains_of([-1.5, 0.5, 2.0]))


def test_unsorted_or_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        blocker.desense_power([-35.0, -25.0, -30.0], gains_of([0.1, 1.5, 0.5]))
    with pytest.raises(MeasureError):
        blocker.desense_power([-35.0, -30.0, -25.0], gains_of([0.1, np.nan, 1.5]))
    with pytest.raises(MeasureError, match="3 values for 3 blocker powers"):
        blocker.desense_power([-35.0, -30.0, -25.0], gains_of([0.1, 1.5]))
    with pytest.raises(MeasureError, match="two steps"):
        blocker.desense_power([-35.0], gains_of([1.5]))


def test_gain_of_the_small_tone_under_a_blocker():
    print("19.5 dB on the small tone, blocker and a 2.81 GHz product at a tenth of the tone beside it")
    product = blocker.BLOCKER_FREQUENCY - blocker.SIGNAL_FREQUENCY
    small = 10 ** (19.5 / 20) * compression.peak_emf(blocker.SIGNAL_DBM)
    time, emf, output = two_tone_run(19.5, extra=[(product, 0.1 * small)])
    assert blocker.signal_gain_db(time, emf, output, 16e-9, 20e-9) == pytest.approx(19.5, abs=1e-3)
    time, emf, output = two_tone_run(19.5 - 6.02)
    assert blocker.signal_gain_db(time, emf, output, 16e-9, 20e-9) == pytest.approx(13.48, abs=0.01)


def test_unfitted_tone_voids_the_window():
    print("a 1.3 GHz tone as large as the small tone is outside the fit, so the window is void")
    small = 10 ** (19.5 / 20) * compression.peak_emf(blocker.SIGNAL_DBM)
    time, emf, output = two_tone_run(19.5, extra=[(1.3e9, small)])
    with pytest.raises(MeasureError, match="void"):
        blocker.signal_gain_db(time, emf, output, 16e-9, 20e-9)


def test_drive_steps_the_blocker_after_a_clear_step(tmp_path):
    powers = np.array([-30.0, -20.0, -10.0])
    blocker.write_drive(tmp_path, powers)
    text = (tmp_path / "blocker_drive.spice").read_text()
    stop = float(re.search(r"stop_time=(\S+)", text).group(1))
    assert stop == pytest.approx(4 * blocker.STEP_SECONDS)
    signal = float(re.search(r"signal_peak=(\S+)", text).group(1))
    assert compression.available_dbm(signal) == pytest.approx(blocker.SIGNAL_DBM, abs=0.01)
    values = [float(token) for token in re.search(r"pwl\((.*)\)", text).group(1).split()]
    times, amplitudes = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    for index, expected in enumerate([0.0] + [compression.peak_emf(power) for power in powers]):
        middle = (index + 0.5) * blocker.STEP_SECONDS
        assert np.interp(middle, times, amplitudes) == pytest.approx(expected, rel=1e-5)


def test_windows_end_each_step():
    windows = blocker.step_windows(3)
    assert [stop for _, stop in windows] == pytest.approx([12e-9, 24e-9, 36e-9])
    assert all(stop - start == pytest.approx(blocker.WINDOW_SECONDS) for start, stop in windows)


def test_record_reads_back(tmp_path):
    path = tmp_path / "blocker.txt"
    blocker.write_record(path, [-35.0, -34.0], [0.002, 0.0031], ["model at tt", "power, drop"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# model at tt", "# power, drop"]
    assert np.loadtxt(path).tolist() == [[-35.0, 0.002], [-34.0, 0.0031]]


def write_table(path, time, emf, output, direction=blocker.DIRECTIONS["low"]):
    gate = 0.6 + 0.1 * np.sin(2 * np.pi * direction.blocker_frequency * time)
    rows = np.column_stack([time, emf / 2, -emf / 2, output / 2, -output / 2, gate, np.zeros(time.size)])
    header = "time v(emf_p) v(emf_n) v(out_p) v(out_n) v(xdut.gate_p) v(xdut.source_p)"
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")


def test_spot_post_reads_a_settled_run(tmp_path):
    post = load_post()
    time, emf, output = two_tone_run(18.0, stop=40e-9)
    write_table(tmp_path / "run.txt", time, emf, output)
    gain, blocker_emf, swing = post.settled_gain(tmp_path / "run.txt")
    assert gain == pytest.approx(18.0, abs=1e-3)
    assert swing == pytest.approx(0.1, abs=1e-3)
    assert compression.available_dbm(blocker_emf) == pytest.approx(-10.0, abs=0.01)


def test_spot_post_reads_a_settled_run_of_the_5g2_state(tmp_path):
    print("5.25 GHz tone at 17 dB under a 2.44 GHz blocker, whose second harmonic lies 0.37 GHz away")
    post = load_post()
    direction = blocker.DIRECTIONS["high"]
    small = 10 ** (17.0 / 20) * compression.peak_emf(blocker.SIGNAL_DBM)
    time, emf, output = two_tone_run(17.0, stop=40e-9, direction=direction,
                                     extra=[(2 * direction.blocker_frequency, 0.3 * small)])
    write_table(tmp_path / "run.txt", time, emf, output, direction)
    gain, blocker_emf, swing = post.settled_gain(tmp_path / "run.txt", direction)
    assert gain == pytest.approx(17.0, abs=1e-3)
    assert swing == pytest.approx(0.1, abs=1e-3)
    assert compression.available_dbm(blocker_emf) == pytest.approx(-10.0, abs=0.01)


def test_the_two_directions_swap_the_tones():
    low, high = blocker.DIRECTIONS["low"], blocker.DIRECTIONS["high"]
    assert (low.band_level, high.band_level) == (0.0, 1.0)
    assert high.fitted[:2] == [low.fitted[1], low.fitted[0]]
    assert sorted(high.fitted[2:6]) == pytest.approx(sorted(low.fitted[2:6]))
    assert high.fitted[6:] == pytest.approx([4.88e9, 7.32e9])
    assert blocker.FITTED == low.fitted and blocker.BLOCKER_DBM.tolist() == list(low.blocker_dbm)


def test_the_state_is_named_once():
    assert blocker.direction_of(["high"]) is blocker.DIRECTIONS["high"]
    for arguments in ([], ["5g2"], ["low", "high"]):
        with pytest.raises(MeasureError, match="expected one argument"):
            blocker.direction_of(arguments)


def test_drive_sets_the_band_and_the_tones_of_the_5g2_state(tmp_path):
    blocker.write_drive(tmp_path, np.array([-30.0, -20.0]), blocker.DIRECTIONS["high"])
    text = (tmp_path / "blocker_drive.spice").read_text()
    assert ".param band_level=1\n" in text
    assert "signal_frequency=5.25e+09 blocker_frequency=2.44e+09" in text
    step = float(re.search(r"step_time=(\S+)", text).group(1))
    assert step == pytest.approx(1 / (24 * (2 * 5.25e9 - 2.44e9)))


def test_spot_post_refuses_a_drifting_run(tmp_path):
    print("gain still rising 0.4 dB over the run, so about 0.1 dB between the halves of its last 20 ns")
    post = load_post()
    time, emf, output = two_tone_run(18.0, stop=40e-9, drift=0.4)
    write_table(tmp_path / "run.txt", time, emf, output)
    with pytest.raises(MeasureError, match="moves"):
        post.settled_gain(tmp_path / "run.txt")


def load_summary():
    return post_runner.load_script("records/blocker_summary.py")


def write_summary_runs(tmp_path, model_log, spot_log, record="blocker.txt"):
    model, spot = tmp_path / "model", tmp_path / "spot"
    model.mkdir(parents=True)
    spot.mkdir()
    (model / "command.log").write_text(model_log)
    (spot / "post.log").write_text(spot_log)
    powers = np.arange(-35.0, -4.99, 1.0)
    blocker.write_record(model / record, powers, 0.002 * np.exp((powers + 35.0) / 4.3), ["model at tt"])
    for name in ("model.cpu", "spot.cpu"):
        (tmp_path / name).write_text("26.1 0.8\n")
    return ["--model-cpu", str(tmp_path / "model.cpu"), "--spot-cpu", str(tmp_path / "spot.cpu"),
            "--out", str(tmp_path / "out"), str(model), str(spot)]


MODEL_LOG = ("blocker: running the model\nsmall_signal_gain_db = 20.4506\ndesense_1db_dbm = -9.1800\n"
             "gate_source_at_desense_v = 0.1063\nmodel_cpu_s = 4.30\n")
SPOT_LOG = ("blocker_spot: -9.01 dBm of blocker drops the small tone's gain from 20.252 dB to 18.793 dB\n"
            "blocker_dbm = -9.008\ngain_clear_db = 20.2523\ngain_blocked_db = 18.7935\ndesense_db = 1.4589\n"
            "gate_source_peak_v = 0.1160\n")


def test_summary_reads_both_runs(tmp_path):
    summary = load_summary()
    summary.main(write_summary_runs(tmp_path, MODEL_LOG, SPOT_LOG))
    text = (tmp_path / "out" / "blocker_summary.txt").read_text()
    assert "model 1 dB desensitisation          -9.18 dBm" in text
    assert "transistor gain drop                1.459 dB" in text
    assert "model command CPU time, fit too     26.9 s" in text


def test_summary_of_the_5g2_state_reads_its_own_record(tmp_path):
    summary = load_summary()
    arguments = write_summary_runs(tmp_path, MODEL_LOG, SPOT_LOG, record="blocker_5g2.txt")
    summary.main(["--state", "high"] + arguments)
    text = (tmp_path / "out" / "blocker_summary_5g2.txt").read_text()
    assert text.startswith("corduo 2.44 GHz blocker, 5.2 GHz state, tt: -40 dBm at 5.25 GHz")
    assert (tmp_path / "out" / "blocker_5g2.txt").is_file()
    with pytest.raises(MeasureError, match="no blocker record"):
        summary.main(arguments)


def test_summary_fails_on_a_missing_or_garbled_figure(tmp_path):
    summary = load_summary()
    with pytest.raises(MeasureError, match="no small_signal_gain_db"):
        summary.main(write_summary_runs(tmp_path, MODEL_LOG.replace("small_signal_gain_db", "gain"), SPOT_LOG))
    with pytest.raises(MeasureError, match="unparsed"):
        summary.main(write_summary_runs(tmp_path / "garbled", MODEL_LOG.replace("-9.1800", "nan-ish"), SPOT_LOG))


def test_summary_refuses_a_stale_spot_power():
    summary = load_summary()
    assert summary.check_spot_power(-9.508, -9.33) == -9.5
    assert summary.check_spot_power(-10.02, -9.8) == -10.0
    with pytest.raises(MeasureError, match="rounds to"):
        summary.check_spot_power(-9.5, -10.4)


def test_summary_model_drop_inside_the_sweep_only():
    summary = load_summary()
    powers, drops = np.array([-11.0, -10.0, -9.0]), np.array([0.6, 0.8, 1.1])
    assert summary.drop_at(powers, drops, -9.5) == pytest.approx(0.95)
    with pytest.raises(MeasureError, match="outside"):
        summary.drop_at(powers, drops, -8.5)


def test_summary_timing_must_parse(tmp_path):
    summary = load_summary()
    path = tmp_path / "run.cpu"
    path.write_text("289.55 1.09\n")
    assert summary.read_cpu(path) == pytest.approx(290.64)
    path.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(MeasureError, match="unparsed"):
        summary.read_cpu(path)
