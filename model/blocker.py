"""Blocker record on the model"""

import os
import resource

import numpy as np

from measure import MeasureError, checks, compression, ngspice, post, tones
from model import bench

# small tone and blocker, Hz and dBm
SIGNAL_FREQUENCY = bench.CENTRE_LOW
BLOCKER_FREQUENCY = bench.CENTRE_HIGH
SIGNAL_DBM = -40.0
BLOCKER_DBM = np.arange(-35.0, -4.99, 1.0)

# mixing products and blocker harmonics, fitted with the two tones
# The 2.81 GHz product lies 0.37 GHz from the small tone, so a 4 ns window left to two tones would
# lend it a share of the small tone's amplitude. The blocker's harmonics are fitted too, because
# past -10 dBm they outgrow the residual that the void rule allows.
PRODUCTS = [
    BLOCKER_FREQUENCY - SIGNAL_FREQUENCY,
    abs(2 * SIGNAL_FREQUENCY - BLOCKER_FREQUENCY),
    BLOCKER_FREQUENCY + SIGNAL_FREQUENCY,
    2 * BLOCKER_FREQUENCY - SIGNAL_FREQUENCY,
]
HARMONICS = [2 * BLOCKER_FREQUENCY, 3 * BLOCKER_FREQUENCY]
FITTED = [SIGNAL_FREQUENCY, BLOCKER_FREQUENCY] + PRODUCTS + HARMONICS

# steps: the first without a blocker, then one per blocker power
STEP_SECONDS = 12e-9
WINDOW_SECONDS = 4e-9

# time steps per period of the highest fitted frequency
# Steps of 24 per period of the blocker alone left the drop 0.05 dB off at -9 dBm; this count
# agrees with a run at half the step within 0.002 dB.
POINTS_PER_PERIOD = 24

# a fit whose residual comes within this of the small tone is void, dB
RESIDUAL_MARGIN_DB = 20.0

RECORD = "blocker.txt"


def log(message):
    print(f"blocker: {message}", flush=True)


def child_cpu_seconds():
    """User and system CPU time of the finished child processes, s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_drive(folder, powers):
    """Blocker EMF against time: no blocker in the first step, then one step per power."""
    amplitudes = [0.0] + [compression.peak_emf(power) for power in powers]
    pwl = bench.staircase(amplitudes, STEP_SECONDS)
    step = 1 / (max(FITTED) * POINTS_PER_PERIOD)
    lines = [
        f".param signal_frequency={SIGNAL_FREQUENCY:.6g} blocker_frequency={BLOCKER_FREQUENCY:.6g}",
        f".param signal_peak={compression.peak_emf(SIGNAL_DBM):.6g}",
        f".param step_time={step:.6g} stop_time={len(amplitudes) * STEP_SECONDS:.6g}",
        f"Vblocker blocker 0 pwl({pwl})",
    ]
    (folder / "blocker_drive.spice").write_text("\n".join(lines) + "\n")


def signal_gain_db(time, emf, output, start, stop, frequencies=FITTED):
    """Gain of the first tone of frequencies over its own EMF in one window, dB.

    Fails when the output fit leaves a residual within RESIDUAL_MARGIN_DB of that tone.
    """
    source = tones.fit_tones(time, emf, frequencies, start, stop)
    response = tones.fit_tones(time, output, frequencies, start, stop)
    if source.amplitudes[0] == 0 or response.amplitudes[0] == 0:
        raise MeasureError(f"no small tone over ({start:.4g}, {stop:.4g}) s")
    margin = 20 * np.log10(response.amplitudes[0] / np.sqrt(2) / max(response.residual_rms, 1e-30))
    if margin < RESIDUAL_MARGIN_DB:
        raise MeasureError(f"residual only {margin:.1f} dB under the small tone over "
                           f"({start:.4g}, {stop:.4g}) s: run void")
    return float(20 * np.log10(response.amplitudes[0] / source.amplitudes[0]))


def step_windows(steps):
    """The fitted window at the end of each step, s."""
    return [((index + 1) * STEP_SECONDS - WINDOW_SECONDS, (index + 1) * STEP_SECONDS) for index in range(steps)]


def peak_in_window(time, signal, start, stop):
    """Largest magnitude of the signal over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample in ({start:.4g}, {stop:.4g}) s")
    return float(np.max(np.abs(signal[inside])))


def desense_power(powers, gains):
    """Blocker power at which the small tone's gain first falls 1 dB under its gain without the blocker.

    gains holds the gain without the blocker first, then one per power; the powers must rise
    strictly. compression.one_db_point picks and interpolates the point, so a sweep that never
    falls 1 dB fails, as does one that first rises 1 dB. The step without a blocker stands one
    step under the sweep only to give it a level, so a point that would lie between it and the
    lowest power fails instead.
    """
    power = checks.scale(powers, "blocker power")
    if power.size < 2:
        raise MeasureError("a blocker sweep needs at least two steps")
    gain = checks.vector(gains, "gain", allow_complex=False)
    if gain.size != power.size + 1:
        raise MeasureError(f"gain: {gain.size} values for {power.size} blocker powers and the step without one")
    levels = np.concatenate([[2 * power[0] - power[1]], power])
    point = compression.one_db_point(levels, gain)
    if point.index == 1:
        raise MeasureError(f"the lowest blocker power, {power[0]:.1f} dBm, already drops the gain "
                           f"{gain[0] - gain[1]:.2f} dB")
    return point.input_dbm


def write_record(path, powers, drops, comments):
    """Two columns, blocker power in dBm and gain drop in dB, under '#' comment lines."""
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{power:.2f} {drop:.4f}" for power, drop in zip(powers, drops)]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = bench.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # fit the model at this corner
    start_cpu = child_cpu_seconds()
    bench.fit_corner(folder)
    fit_cpu = child_cpu_seconds() - start_cpu

    # run the model's sweep
    log(f"running the model: {SIGNAL_DBM:g} dBm at {SIGNAL_FREQUENCY / 1e9:g} GHz, "
        f"blocker at {BLOCKER_FREQUENCY / 1e9:g} GHz from {BLOCKER_DBM[0]:g} to {BLOCKER_DBM[-1]:g} dBm")
    write_drive(folder, BLOCKER_DBM)
    start_cpu = child_cpu_seconds()
    bench.run_deck(folder, "model_blocker.sp", ["blocker_sweep.txt"])
    model_cpu = child_cpu_seconds() - start_cpu

    # gain of the small tone at each step
    names = ["v(out_p)", "v(out_n)", "v(emf_p)", "v(emf_n)", "gate_source_p"]
    time, vectors = ngspice.read_table(folder / "blocker_sweep.txt", names)
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    windows = step_windows(BLOCKER_DBM.size + 1)
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise MeasureError(f"the sweep ends at {time[-1]:.4g} s, before its last step")
    gains = np.array([signal_gain_db(time, emf, output, start, stop) for start, stop in windows])
    swings = np.array([peak_in_window(time, vectors["gate_source_p"], start, stop) for start, stop in windows])
    drops = gains[0] - gains[1:]
    for power, drop, swing in zip(BLOCKER_DBM, drops, swings[1:]):
        log(f"blocker {power:6.1f} dBm: gain drop {drop:7.4f} dB, gate-source peak {swing:.4f} V")

    # record and figures
    write_record(folder / RECORD, BLOCKER_DBM, drops, [
        f"corduo model at {corner}, 2.4 GHz state: {SIGNAL_DBM:g} dBm at {SIGNAL_FREQUENCY / 1e9:g} GHz "
        f"under a blocker at {BLOCKER_FREQUENCY / 1e9:g} GHz",
        f"small-signal gain {gains[0]:.4f} dB, without the blocker",
        "written by model/blocker.py",
        "blocker power (dBm), drop of the small tone's gain (dB)",
    ])
    desense = desense_power(BLOCKER_DBM, gains)
    swing_at_desense = float(np.interp(desense, BLOCKER_DBM, swings[1:]))
    if swings.max() > bench.SWING_LIMIT:
        log(f"the gate-source swing reaches {swings.max():.3f} V, past the {bench.SWING_LIMIT} V "
            f"of the model's fitted DC sweep")
    print(f"small_signal_gain_db = {gains[0]:.4f}")
    print(f"desense_1db_dbm = {desense:.4f}")
    print(f"gate_source_peak_v = {swings.max():.4f}")
    print(f"gate_source_at_desense_v = {swing_at_desense:.4f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"fit_cpu_s = {fit_cpu:.2f}")


if __name__ == "__main__":
    post.run(main, "blocker")
