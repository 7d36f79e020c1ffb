"""Model bench: fit the Verilog-A model to the blocks at one corner and compare it with the transistors"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, compression, gain, ngspice, tones
from model import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "corduo.osdi"

# band centres, Hz
CENTRE_LOW = 2.44e9
CENTRE_HIGH = 5.25e9

# bands of the isolation that the bench prints for model and transistors, Hz
BANDS = {"low": (2.40e9, 2.48e9), "high": (5.15e9, 5.35e9)}

# fitted range of the DC sweep of the gate at the quiescent output
SWING_LIMIT = 0.15

# large-signal sweep of the gm stage at 2.44 GHz, which the headroom terms are fitted to
# Two small steps, the gate alone and then the output alone, give the small-signal part. Then each
# gate-source swing comes with the output in anti-phase at shares of the swing that the tank gives
# at small signal, the share of 1 being the linear load line and 0.7 that past 3 dB of compression.
# A step whose output would dip under OUT_FLOOR is left out: at its 1 dB point the transistors'
# output dips to about 0.36 V at tt. The swings of 0.02 V and 0.03 V keep six steps for a circuit
# whose outputs sit near 0.5 V, as with a narrow centre-tap resistor, so that its model still fits.
CALIBRATION_GATE = 0.01
CALIBRATION_OUT = 0.1
GATE_SWINGS = (0.02, 0.03, 0.05, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12)
OUT_SHARES = (1.0, 0.85, 0.7)
OUT_FLOOR = 0.25
# The outputs are held by sources, so no tank rings up: each step holds 1.2 ns and the fit takes
# its last two periods. A step held for 40 ns at ff_hot kept the fundamental of the output current
# within 0.2% from 2 ns on, with vg1 and vcas moving by under 0.5 mV.
LARGE_STEP_SECONDS = 1.2e-9
LARGE_WINDOW_PERIODS = 2

# compression sweep of the model: a small-signal step, then 0.5 dB steps
SMALL_SIGNAL_DBM = -40.0
SWEEP_DBM = np.arange(-32.0, -9.99, 0.5)
STEP_SECONDS = 12e-9
WINDOW_SECONDS = 4e-9
# The model's inductors integrate with a first-order error: at 24 points a period the small-signal
# gain read 0.33 dB under the AC sweep's and P1dB 0.5 dB high. 192 points agree within 0.01 dB.
POINTS_PER_PERIOD = 192

# wake-up: one tone at 2.44 GHz, enable rising at 0, settled as the wake benches settle
# The wake24 bench fits a second tone at 5.25 GHz too. One tone lets this run take 20 ps steps.
TONES = [CENTRE_LOW]
WAKE_WINDOW_SECONDS = tones.WINDOW_SECONDS
WAKE_SETTLE_DB = tones.SETTLE_DB

# fit of the lag's time constant: the model's wake time within 0.3% of the transistors'
# The row model_wake_agreement allows 1%. A fit that stopped at 1% read 0.89% at ss_cold once the
# trap's late opening shaped the wake-up, so the fit goes on to a third of the row's limit.
WAKE_MATCH = 0.003
WAKE_ITERATIONS = 8
# A first-order lag settles within 0.5 dB after ln(1 / (1 - 10^(-0.5/20))) = 2.88 time constants.
WAKE_TAU_PER_WAKE = 1 / np.log(1 / (1 - 10 ** (-WAKE_SETTLE_DB / 20)))

# powered-down operating points: the transistors' vg1 and vcas under 50 mV, the model's lag under 1e-6
OFF_BIAS_VOLTS = 0.05
OFF_LAG = 1e-6

def log(message):
    print(f"model: {message}", flush=True)


def run_deck(folder, deck, outputs):
    """Run one ngspice deck in folder; fail unless it exits cleanly and writes its outputs."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(folder / f"{Path(deck).stem}.log", "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / f"{Path(deck).stem}.log").read_text(errors="replace")
    if status.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {status.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"{deck}: {line.strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck}: wrote no {name}")


def prepare(folder):
    """Copy the decks, the top level, the fixture and the compiled model into the run folder."""
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasureError(f"run folder has no {name} from signoff")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run make model")
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)
    shutil.copy(ROOT / "spice" / "corduo.sp", folder / "corduo.sp")
    shutil.copy(ROOT / "benches" / "fixture.sp", folder / "fixture.sp")
    shutil.copy(OSDI, folder / "corduo.osdi")

    # load the kit's compact models and the corduo model
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(kit.glob("*.osdi"))
    if not libraries:
        raise MeasureError(f"no compiled device models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {library}" for library in libraries]
    lines += [f"osdi {folder / 'corduo.osdi'}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def gains(path):
    """Differential gain in dB and S11 in dB against frequency from an AC table."""
    names = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "v(emf_p)", "v(emf_n)"]
    frequency, vectors = ngspice.read_table(path, names)
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    gain_curve = gain.gain_db(vectors["v(out_p)"] - vectors["v(out_n)"], emf)
    s11_curve = gain.s11_db(vectors["v(rf_p)"] - vectors["v(rf_n)"], emf)
    return frequency, gain_curve, s11_curve


def admittances(folder):
    """Per-side admittance matrices of the gm stage in each state, ports (gate, source, out)."""
    names = ["i(vgate_p)", "i(vsource_p)", "i(vout_p)"]
    measured = {}
    frequency = None
    for state in fit.STATES:
        columns = []
        for port in fit.PORTS:
            scale, vectors = ngspice.read_table(folder / f"{port}_{state}.txt", names)
            if frequency is None:
                frequency = scale
            elif scale.shape != frequency.shape or not np.allclose(scale, frequency):
                raise MeasureError(f"{port}_{state}.txt: frequencies differ from the other runs")
            # a source's current flows out of the circuit at its plus node; each side sees 0.5 V
            columns.append([-vectors[name] / 0.5 for name in names])
        measured[state] = np.array(columns).transpose(2, 1, 0)
    return frequency, measured


def trap_admittances(folder):
    """Admittance of one side's trap port in each state, the trap port alone driven."""
    measured = {}
    frequency = None
    for state in fit.STATES:
        scale, vectors = ngspice.read_table(folder / f"{fit.TRAP_PORT}_{state}.txt", ["i(vtrap_p)"])
        if frequency is None:
            frequency = scale
        elif scale.shape != frequency.shape or not np.allclose(scale, frequency):
            raise MeasureError(f"{fit.TRAP_PORT}_{state}.txt: frequencies differ from the other state")
        # a source's current flows out of the circuit at its plus node; each side sees 0.5 V
        measured[state] = -vectors["i(vtrap_p)"] / 0.5
    return frequency, measured


def match_admittances(folder):
    names = ["i(vrf)", "i(vgate)"]
    frequency, rf_drive = ngspice.read_table(folder / "match_rf.txt", names)
    scale, gate_drive = ngspice.read_table(folder / "match_gate.txt", names)
    if not np.allclose(scale, frequency):
        raise MeasureError("input match runs differ in frequency")
    columns = [[-rf_drive[name] for name in names], [-gate_drive[name] for name in names]]
    return frequency, np.array(columns).transpose(2, 1, 0)


def dc_sweep(folder):
    """The DC sweep of one side's gate at the quiescent output as (swing, current)."""
    swing, vectors = ngspice.read_table(folder / "dc_sweep.txt", ["i(vout_p)"])
    return swing, -vectors["i(vout_p)"]


def swing_ratio(folder):
    """Output swing over gate-source swing of one side in the whole circuit at 2.44 GHz, a phasor."""
    frequency, vectors = ngspice.read_table(folder / "swing_low.txt",
                                            ["v(out_p)", "v(xdut.gate_p)", "v(xdut.source_p)"])
    ratio = vectors["v(out_p)"] / (vectors["v(xdut.gate_p)"] - vectors["v(xdut.source_p)"])
    if not frequency[0] < CENTRE_LOW < frequency[-1]:
        raise MeasureError("swing_low.txt does not span 2.44 GHz")
    return complex(np.interp(CENTRE_LOW, frequency, ratio.real) + 1j * np.interp(CENTRE_LOW, frequency, ratio.imag))


def large_signal_steps(ratio, out_quiescent):
    """Peak gate-source and output swings of each step of the large-signal sweep."""
    steps = [(CALIBRATION_GATE, 0.0), (0.0, CALIBRATION_OUT)]
    for gate in GATE_SWINGS:
        for share in OUT_SHARES:
            out = share * abs(ratio) * gate
            if out_quiescent - out >= OUT_FLOOR:
                steps.append((gate, out))
    if len(steps) < 2 + len(fit.HEADROOM_NAMES) + 1:
        raise MeasureError(f"only {len(steps) - 2} large-signal steps keep the output above {OUT_FLOOR} V")
    return steps


def write_large_signal(folder, steps, phase):
    """Stepped peaks of the gate and output tones for the gm stage's large-signal sweep."""
    sources = []
    for name, column in (("gate", 0), ("out", 1)):
        points = [(0.0, 0.0)]
        for index, step in enumerate(steps):
            start = index * LARGE_STEP_SECONDS
            points += [(start + 10e-12, step[column]), (start + LARGE_STEP_SECONDS, step[column])]
        pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        sources.append(f"V{name}_amplitude {name}_amplitude 0 pwl({pwl})")
    lines = [
        f".param tone_frequency={CENTRE_LOW:.6g} out_phase={phase:.6g}",
        f".csparam large_signal_stop={len(steps) * LARGE_STEP_SECONDS:.6g}",
        *sources,
    ]
    (folder / "large_signal.spice").write_text("\n".join(lines) + "\n")


def large_signal_phasors(folder, count):
    """Phasors at 2.44 GHz of one side's gate, output and output current over each step's last periods."""
    time, vectors = ngspice.read_table(folder / "large_signal.txt", ["v(gate_p)", "v(out_p)", "i(vout_p)"])
    window = LARGE_WINDOW_PERIODS / CENTRE_LOW
    # a source's current flows out of the circuit at its plus node
    signals = {"gate": vectors["v(gate_p)"], "out": vectors["v(out_p)"], "current": -vectors["i(vout_p)"]}
    phasors = {name: np.empty(count, complex) for name in signals}
    for index in range(count):
        stop = (index + 1) * LARGE_STEP_SECONDS
        if time[-1] < stop * (1 - 1e-9):
            raise MeasureError(f"the large-signal sweep ends at {time[-1]:.4g} s, before step {index + 1}")
        for name, signal in signals.items():
            tone = tones.fit_tones(time, signal, [CENTRE_LOW], stop - window, stop)
            phasors[name][index] = tone.amplitudes[0] * np.exp(1j * tone.phases[0])
    return phasors["gate"], phasors["out"], phasors["current"]


def largest_gain_db(paths, frequencies=(CENTRE_LOW, CENTRE_HIGH)):
    """The largest gain in dB at the given frequencies over the AC tables in paths."""
    if not paths:
        raise MeasureError("no AC tables to pick a gain from")
    names = ["v(out_p)", "v(out_n)", "v(emf_p)", "v(emf_n)"]
    largest = -np.inf
    for path in paths:
        frequency, vectors = ngspice.read_table(path, names)
        curve = gain.gain_db(vectors["v(out_p)"] - vectors["v(out_n)"], vectors["v(emf_p)"] - vectors["v(emf_n)"])
        largest = max(largest, max(gain.at_frequency(frequency, curve, target) for target in frequencies))
    return float(largest)


def check_powered_down(path, limits):
    """Fail unless each printed value of an enable-low operating point lies under its limit."""
    values = ngspice.read_printed(path, list(limits))
    for name, limit in limits.items():
        if not abs(values[name]) < limit:
            raise MeasureError(f"{path.name}: {name} = {values[name]:.4g} is not under {limit:g}: not powered down")
    return values


def wake_seconds(time, emf, output, start, label):
    """Time from start until the 2.44 GHz gain settles, as tones.band_settling times it up to the
    run's end, and that settled gain in dB.

    A run whose residual voids the fit, whose settled window drifts or that never settles fails,
    because its figure would be a bound, not a time.
    """
    result = tones.band_settling(time, emf, output, TONES, 0, start, float(time[-1]))
    if not result.settled:
        raise MeasureError(f"{label}: {result.reason}, so the wake time would be a bound")
    return result.seconds, float(result.gains[0])


def wake_table(path, label):
    """Wake time and settled gain from a wake-up table, enable rising at 0."""
    time, vectors = ngspice.read_table(path, ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    return wake_seconds(time, emf, output, 0.0, label)


def fit_wake_tau(target, wake_of, tolerance=WAKE_MATCH, iterations=WAKE_ITERATIONS):
    """Time constant at which wake_of(tau) comes within tolerance of target, by secant steps.

    Starts from the first-order lag's own ratio. Returns the time constant and its wake time.
    """
    target = float(target)
    if not np.isfinite(target) or target <= 0:
        raise MeasureError(f"wake time {target!r} to fit is not a positive number")
    tau = target * WAKE_TAU_PER_WAKE
    wake = wake_of(tau)
    previous = None
    for _ in range(iterations):
        if abs(wake - target) <= tolerance * target:
            return tau, wake
        if previous is None or previous[1] == wake:
            step = tau * (target / wake - 1)
        else:
            step = (target - wake) * (tau - previous[0]) / (wake - previous[1])
        previous = (tau, wake)
        # keep each step within a factor of two
        tau = float(np.clip(tau + step, tau / 2, tau * 2))
        wake = wake_of(tau)
    if abs(wake - target) <= tolerance * target:
        return tau, wake
    raise MeasureError(f"the model's wake time {wake * 1e9:.2f} ns is not within {100 * tolerance:g}% of "
                       f"{target * 1e9:.2f} ns after {iterations} steps of its time constant")


def write_parameters(folder, values):
    lines = [".model corduo_fitted corduo"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    (folder / "parameters.spice").write_text("\n".join(lines) + "\n")


def staircase(amplitudes, step_seconds):
    """PWL points of a staircase: one step per amplitude, each held step_seconds after a 10 ps edge."""
    points = [(0.0, amplitudes[0])]
    for index, amplitude in enumerate(amplitudes):
        start = index * step_seconds
        if index:
            points.append((start + 10e-12, amplitude))
        points.append((start + step_seconds, amplitude))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def write_drive(folder, powers):
    """Stepped tone amplitude: one step per power, each held STEP_SECONDS."""
    pwl = staircase([compression.peak_emf(power) for power in powers], STEP_SECONDS)
    step = 1 / (CENTRE_LOW * POINTS_PER_PERIOD)
    lines = [
        f".param tone_frequency={CENTRE_LOW:.6g} step_time={step:.6g} stop_time={len(powers) * STEP_SECONDS:.6g}",
        f"Vamplitude amplitude 0 pwl({pwl})",
    ]
    (folder / "drive.spice").write_text("\n".join(lines) + "\n")


def compression_curve(folder, powers):
    """Gain of the fundamental at each step of the sweep."""
    names = ["v(out_p)", "v(out_n)", "v(emf_p)", "v(emf_n)"]
    time, vectors = ngspice.read_table(folder / "sweep.txt", names)
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    curve = []
    for index, _ in enumerate(powers):
        stop = (index + 1) * STEP_SECONDS
        start = stop - WINDOW_SECONDS
        if time[-1] < stop * (1 - 1e-9):
            raise MeasureError(f"the sweep ends at {time[-1]:.4g} s, before step {index + 1}")
        out_fit = tones.fit_tones(time, output, [CENTRE_LOW], start, stop)
        emf_fit = tones.fit_tones(time, emf, [CENTRE_LOW], start, stop)
        curve.append(20 * np.log10(out_fit.amplitudes[0] / emf_fit.amplitudes[0]))
    return np.array(curve)


def gain_error_db(transistor, model):
    """The larger difference of model and transistor gain over the bands, dB."""
    if set(transistor) != set(model) or not transistor:
        raise MeasureError("model and transistor gains name different bands")
    return max(abs(model[band] - transistor[band]) for band in transistor)


def fit_corner(folder):
    """Simulate the blocks at this run's corner, fit the model and write parameters.spice.

    Also runs the transistor circuit, whose AC tables the comparison reads. Returns the values.
    """
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not np.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")
    prepare(folder)

    # transistors: quiescent point and band-centre gains
    log("running the transistor circuit")
    run_deck(folder, "circuit.sp", ["quiescent.txt", "ac_low.txt", "ac_high.txt"])
    quiescent = ngspice.read_printed(folder / "quiescent.txt",
                             ["out_quiescent", "gate_source", "supply_current", "reference_voltage",
                              "degeneration_l", "tank_l", "trap_l"])
    (folder / "quiescent.spice").write_text(f".param out_quiescent={quiescent['out_quiescent']:.6g}\n")

    # blocks
    log("running the gm stage with its large-signal sweep, its noise and the input match")
    ratio = swing_ratio(folder)
    steps = large_signal_steps(ratio, quiescent["out_quiescent"])
    write_large_signal(folder, steps, np.angle(ratio))
    run_deck(folder, "gm_stage.sp", [f"{p}_{s}.txt" for p in fit.PORTS + (fit.TRAP_PORT,) for s in fit.STATES]
             + ["dc_sweep.txt", "large_signal.txt"])
    run_deck(folder, "gm_noise.sp", ["noise.txt"])
    run_deck(folder, "input_match.sp", ["match_rf.txt", "match_gate.txt"])

    # fit the cubic and the device, then the headroom terms through the device's paths
    # The cubic is the gate's static characteristic at the quiescent output, which one DC row gives
    # in full. The headroom term is fitted at 2.44 GHz along the load line, because a fit to a DC
    # grid of gate and output voltage read the current about 3% high where the cascode runs short
    # of Vds at the output's trough, and so set the model's P1dB 1 dB above the transistors'.
    cubic, cubic_error = fit.fit_cubic(*dc_sweep(folder), SWING_LIMIT)
    frequency, measured = admittances(folder)
    device, device_error = fit.fit_device(frequency, measured, cubic[1])
    gate, out, current = large_signal_phasors(folder, len(steps))
    _, rest = fit.small_signal_part(gate, out, current)
    paths = fit.drain_paths(CENTRE_LOW, cubic[1], device, "low")
    drain, headroom_error = fit.fit_headroom(cubic, quiescent["out_quiescent"], paths, gate[2:], out[2:], rest)
    match_frequency, match_measured = match_admittances(folder)
    match, match_error = fit.fit_match(match_frequency, match_measured)
    trap, trap_error = fit.fit_trap(*trap_admittances(folder))
    # A poor fit is printed, not refused, so that the model's row judges it.
    errors = {"gm_stage": device_error, "input_match": match_error, "drain_current": cubic_error,
              "large_signal": headroom_error, "trap": trap_error}
    for name, error in errors.items():
        log(f"{name.replace('_', ' ')} fitted within {100 * error:.2f}%")
        print(f"fit_error_{name}_pct = {100 * error:.3f}")
    print(f"fit_error_pct = {100 * max(errors.values()):.3f}")
    noise_frequency, noise = ngspice.read_table(folder / "noise.txt", ["onoise_spectrum"])
    centres = [np.argmin(np.abs(noise_frequency - centre)) for centre in (CENTRE_LOW, CENTRE_HIGH)]
    # the noise is that of v(out_p, out_n) over 1 ohm, two sides
    density = noise["onoise_spectrum"][centres] ** 2 / 2
    transfer = np.abs(np.interp(noise_frequency[centres], frequency, np.abs(measured["low"][:, 2, 0])))
    drain_noise = fit.drain_noise(noise_frequency[centres], density, device.gate_r, transfer, temperature)

    # the model's parameters
    values = dict(match)
    values.update(
        gate_r=device.gate_r, gate_source_c=device.gate_source_c, gate_drain_c=device.gate_drain_c,
        cascode_tau=device.cascode_tau, feedback_c=device.feedback_c, body_gm=device.body_gm,
        stack_g=device.stack_g, stack_c=device.stack_c, source_c=device.source_c, feedback_r=device.feedback_r,
        output_c=device.output_c,
        degeneration_l=quiescent["degeneration_l"],
        quiescent_current=drain.quiescent_current, g1=drain.g1, g2=drain.g2, g3=drain.g3,
        out_quiescent=drain.out_quiescent, out_slope=drain.out_slope, knee_offset=drain.knee_offset,
        knee_per_amp=drain.knee_per_amp, knee_width=drain.knee_width, drain_noise=drain_noise,
        low_shunt_g=device.shunt_g["low"], low_bank_r=device.bank_r["low"], low_bank_c=device.bank_c["low"],
        high_shunt_g=device.shunt_g["high"], high_bank_r=device.bank_r["high"], high_bank_c=device.bank_c["high"],
        tank_l=quiescent["tank_l"],
        trap_l=quiescent["trap_l"], low_trap_r=trap["low"][0], low_trap_c=trap["low"][1],
        high_trap_r=trap["high"][0], high_trap_c=trap["high"][1],
        supply_current=quiescent["supply_current"],
        reference_r=quiescent["reference_voltage"] / 100e-6,
        mid_g=fit.MID_G,
    )
    write_parameters(folder, values)
    for name, value in values.items():
        print(f"parameter_{name} = {value:.9g}")
    return values


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise MeasureError("SIGNOFF_DIR does not name a run folder")
    return folder


def transistor_wake(folder):
    """Wake-up and off-state gain on the transistors; returns the wake time in s."""
    log("running the transistor wake-up and off-state gain")
    run_deck(folder, "wake.sp", ["off_op_low.txt", "off_op_high.txt", "off_low.txt", "off_high.txt", "wake.txt"])
    ngspice.check_operating_point(folder / "wake.log")
    for state in ("low", "high"):
        values = check_powered_down(folder / f"off_op_{state}.txt", {"vg1": OFF_BIAS_VOLTS, "vcas": OFF_BIAS_VOLTS})
        log(f"enable low, band_sel {state}: vg1 {1e3 * values['vg1']:.2f} mV, vcas {1e3 * values['vcas']:.2f} mV")
    print(f"transistor_gain_off_db = {largest_gain_db([folder / 'off_low.txt', folder / 'off_high.txt']):.4f}")
    seconds, settled = wake_table(folder / "wake.txt", "transistor wake-up")
    log(f"transistors settle at {settled:.2f} dB, {seconds * 1e9:.2f} ns after enable rises")
    print(f"transistor_wake_ns = {seconds * 1e9:.3f}")
    return seconds


def model_wake(folder, values, tau):
    """Run the model's wake-up deck with the lag's time constant tau; returns the wake time in s."""
    write_parameters(folder, dict(values, wake_tau=tau))
    run_deck(folder, "model_wake.sp", ["model_off_op_low.txt", "model_off_op_high.txt", "model_off_low.txt",
                                       "model_off_high.txt", "model_wake.txt"])
    ngspice.check_operating_point(folder / "model_wake.log")
    for state in ("low", "high"):
        check_powered_down(folder / f"model_off_op_{state}.txt", {"lag": OFF_LAG})
    seconds, _ = wake_table(folder / "model_wake.txt", "model wake-up")
    log(f"a lag of {tau * 1e9:.3f} ns wakes the model in {seconds * 1e9:.3f} ns")
    return seconds


def signal(folder):
    """Gain against the transistors at the band centres, and the model's compression."""
    log("running the model's AC sweep")
    run_deck(folder, "model_ac.sp", ["model_low.txt", "model_high.txt"])
    transistor_gains, model_gains = {}, {}
    for state, centre in (("low", CENTRE_LOW), ("high", CENTRE_HIGH)):
        frequency, transistor_gain, transistor_s11 = gains(folder / f"ac_{state}.txt")
        model_frequency, model_gain, model_s11 = gains(folder / f"model_{state}.txt")
        if not np.allclose(frequency, model_frequency):
            raise MeasureError("model and transistor sweeps differ in frequency")
        transistor = gain.at_frequency(frequency, transistor_gain, centre)
        modelled = gain.at_frequency(frequency, model_gain, centre)
        band = "2g4" if state == "low" else "5g2"
        other = CENTRE_HIGH if state == "low" else CENTRE_LOW
        low, high = BANDS[state]
        for name, curve in (("transistor", transistor_gain), ("model", model_gain)):
            isolation = gain.band_min(frequency, curve, low, high) - gain.at_frequency(frequency, curve, other)
            print(f"{name}_isolation_{band}_db = {isolation:.4f}")
        print(f"transistor_gain_{band}_db = {transistor:.4f}")
        print(f"model_gain_{band}_db = {modelled:.4f}")
        print(f"transistor_s11_{band}_db = {gain.at_frequency(frequency, transistor_s11, centre):.4f}")
        print(f"model_s11_{band}_db = {gain.at_frequency(frequency, model_s11, centre):.4f}")
        transistor_gains[band], model_gains[band] = transistor, modelled
    print(f"gain_error_db = {gain_error_db(transistor_gains, model_gains):.4f}")

    # compression of the model
    log("running the model's power sweep at 2.44 GHz")
    powers = np.concatenate([[SMALL_SIGNAL_DBM], SWEEP_DBM])
    write_drive(folder, powers)
    run_deck(folder, "model_p1db.sp", ["sweep.txt"])
    curve = compression_curve(folder, powers)
    np.savetxt(folder / "compression.txt", np.column_stack([powers, curve]), fmt="%.4f",
               header="model input power (dBm) and gain (dB) at 2.44 GHz, 2.4 GHz state")
    p1db = compression.one_db_point(powers, curve).input_dbm
    print(f"small_signal_gain_db = {curve[0]:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")


def wake(folder, values):
    """Wake-up of the transistors, the lag's fit to it, and the power-down gain of both."""
    target = transistor_wake(folder)
    # The fit's last run is at the fitted time constant, so its tables and parameters stay.
    tau, seconds = fit_wake_tau(target, lambda trial: model_wake(folder, values, trial))
    print(f"parameter_wake_tau = {tau:.9g}")
    print(f"model_wake_ns = {seconds * 1e9:.3f}")
    print(f"wake_error_pct = {100 * abs(seconds - target) / target:.3f}")
    print(f"model_gain_off_db = {largest_gain_db([folder / 'model_off_low.txt', folder / 'model_off_high.txt']):.4f}")


# parts of the bench, each one command bench of its own
# The wake-up runs apart, so that a fault aimed at the gain or compression rows reruns the fit
# and the model's sweeps alone, without the transistor wake-up that takes most of the time.
PARTS = {"signal": signal, "wake": wake}


def main():
    part = sys.argv[1] if len(sys.argv) == 2 else None
    if part not in PARTS:
        raise MeasureError(f"give one part of the bench: {' or '.join(PARTS)}")
    folder = run_folder()
    values = fit_corner(folder)
    if part == "signal":
        signal(folder)
    else:
        wake(folder, values)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
