"""Blocker record on the model"""

import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, checks, compression, ngspice, post, tones
from model import bench


@dataclass(frozen=True)
class Direction:
    """One direction of the record: the state the amplifier is in and the two tones, Hz and dBm."""
    state: str
    label: str
    band_level: float
    signal_frequency: float
    blocker_frequency: float
    blocker_dbm: tuple
    record: str

    @property
    def fitted(self):
        """The small tone, the blocker, their mixing products and the blocker's harmonics.

        The product 2 x 2.44 - 5.25 GHz or 2 x 2.44 GHz lies 0.37 GHz from the small tone, so a
        4 ns window left to two tones would lend it a share of the small tone's amplitude. The
        blocker's harmonics are fitted too, because past -10 dBm they outgrow the residual that the
        void rule allows.
        """
        signal, blocker = self.signal_frequency, self.blocker_frequency
        products = [abs(blocker - signal), abs(2 * signal - blocker), blocker + signal, abs(2 * blocker - signal)]
        return [signal, blocker] + products + [2 * blocker, 3 * blocker]


# band_level is band_sel as a share of the supply: low selects 2.4 GHz
# The 2.44 GHz blocker stops at -11 dBm, because past it the model's output carries products
# that leave the small tone's fit void.
DIRECTIONS = {
    "low": Direction("low", "2.4 GHz state", 0.0, bench.CENTRE_LOW, bench.CENTRE_HIGH,
                     tuple(np.arange(-35.0, -4.99, 1.0)), "blocker.txt"),
    "high": Direction("high", "5.2 GHz state", 1.0, bench.CENTRE_HIGH, bench.CENTRE_LOW,
                      tuple(np.arange(-35.0, -10.99, 1.0)), "blocker_5g2.txt"),
}

# small tone and the 2.4 GHz state's tones, Hz and dBm
SIGNAL_DBM = -40.0
SIGNAL_FREQUENCY = DIRECTIONS["low"].signal_frequency
BLOCKER_FREQUENCY = DIRECTIONS["low"].blocker_frequency
BLOCKER_DBM = np.array(DIRECTIONS["low"].blocker_dbm)
FITTED = DIRECTIONS["low"].fitted

# steps: the first without a blocker, then one per blocker power
STEP_SECONDS = 12e-9
WINDOW_SECONDS = 4e-9

# time steps per period of the highest fitted frequency
# Steps of 24 per period of the blocker alone left the drop 0.05 dB off at -9 dBm; this count
# agrees with a run at half the step within 0.002 dB.
POINTS_PER_PERIOD = 24

# a fit whose residual comes within this of the small tone is void, dB
RESIDUAL_MARGIN_DB = 20.0


def log(message):
    print(f"blocker: {message}", flush=True)


def child_cpu_seconds():
    """User and system CPU time of the finished child processes, s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_drive(folder, powers, direction=DIRECTIONS["low"]):
    """Blocker EMF against time: no blocker in the first step, then one step per power."""
    amplitudes = [0.0] + [compression.peak_emf(power) for power in powers]
    pwl = bench.staircase(amplitudes, STEP_SECONDS)
    step = 1 / (max(direction.fitted) * POINTS_PER_PERIOD)
    lines = [
        f".param band_level={direction.band_level:g}",
        f".param signal_frequency={direction.signal_frequency:.6g} "
        f"blocker_frequency={direction.blocker_frequency:.6g}",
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


def direction_of(arguments):
    """The direction that the command's one argument names, low or high."""
    if len(arguments) != 1 or arguments[0] not in DIRECTIONS:
        raise MeasureError(f"expected one argument, the amplifier's state ({' or '.join(DIRECTIONS)}), "
                           f"got {' '.join(arguments) or 'none'}")
    return DIRECTIONS[arguments[0]]


def main():
    direction = direction_of(sys.argv[1:])
    powers = np.array(direction.blocker_dbm)
    folder = bench.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # fit the model at this corner
    start_cpu = child_cpu_seconds()
    bench.fit_corner(folder)
    fit_cpu = child_cpu_seconds() - start_cpu

    # run the model's sweep
    log(f"running the model in the {direction.label}: {SIGNAL_DBM:g} dBm at "
        f"{direction.signal_frequency / 1e9:g} GHz, blocker at {direction.blocker_frequency / 1e9:g} GHz "
        f"from {powers[0]:g} to {powers[-1]:g} dBm")
    write_drive(folder, powers, direction)
    start_cpu = child_cpu_seconds()
    bench.run_deck(folder, "model_blocker.sp", ["blocker_sweep.txt"])
    model_cpu = child_cpu_seconds() - start_cpu

    # gain of the small tone at each step
    names = ["v(out_p)", "v(out_n)", "v(emf_p)", "v(emf_n)", "gate_source_p"]
    time, vectors = ngspice.read_table(folder / "blocker_sweep.txt", names)
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    windows = step_windows(powers.size + 1)
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise MeasureError(f"the sweep ends at {time[-1]:.4g} s, before its last step")
    gains = np.array([signal_gain_db(time, emf, output, start, stop, direction.fitted)
                      for start, stop in windows])
    swings = np.array([peak_in_window(time, vectors["gate_source_p"], start, stop) for start, stop in windows])
    drops = gains[0] - gains[1:]
    for power, drop, swing in zip(powers, drops, swings[1:]):
        log(f"blocker {power:6.1f} dBm: gain drop {drop:7.4f} dB, gate-source peak {swing:.4f} V")

    # record and figures
    write_record(folder / direction.record, powers, drops, [
        f"corduo model at {corner}, {direction.label}: {SIGNAL_DBM:g} dBm at "
        f"{direction.signal_frequency / 1e9:g} GHz under a blocker at {direction.blocker_frequency / 1e9:g} GHz",
        f"small-signal gain {gains[0]:.4f} dB, without the blocker",
        "written by model/blocker.py",
        "blocker power (dBm), drop of the small tone's gain (dB)",
    ])
    desense = desense_power(powers, gains)
    swing_at_desense = float(np.interp(desense, powers, swings[1:]))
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
