"""Large-signal sweep of the model bench's gm stage"""

import numpy as np
import pytest

from measure import MeasureError
from model import bench

RATIO = -9.0 + 1.0j
OUT_QUIESCENT = 1.1


def test_steps_keep_the_output_above_its_floor():
    print("two calibration steps, then the gate swings at three shares of the tank's swing")
    steps = bench.large_signal_steps(RATIO, OUT_QUIESCENT)
    assert steps[:2] == [(bench.CALIBRATION_GATE, 0.0), (0.0, bench.CALIBRATION_OUT)]
    grid = steps[2:]
    assert all(OUT_QUIESCENT - out >= bench.OUT_FLOOR for _, out in grid)
    # every gate swing keeps its share of 0.7, and the largest swing loses its share of 1
    assert {gate for gate, _ in grid} == set(bench.GATE_SWINGS)
    largest = max(bench.GATE_SWINGS)
    assert (largest, abs(RATIO) * largest) not in grid
    assert len(grid) < len(bench.GATE_SWINGS) * len(bench.OUT_SHARES)


def test_steps_refuse_an_output_without_room():
    with pytest.raises(MeasureError, match="keep the output above"):
        bench.large_signal_steps(RATIO, 0.4)


def test_drive_starts_at_zero_and_lasts_every_step(tmp_path):
    steps = bench.large_signal_steps(RATIO, OUT_QUIESCENT)
    bench.write_large_signal(tmp_path, steps, np.angle(RATIO))
    text = (tmp_path / "large_signal.spice").read_text()
    assert f"large_signal_stop={len(steps) * bench.LARGE_STEP_SECONDS:.6g}" in text
    for name in ("gate", "out"):
        line = next(line for line in text.splitlines() if line.startswith(f"V{name}_amplitude"))
        values = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert times[0] == 0 and levels[0] == 0
        assert times[-1] == pytest.approx(len(steps) * bench.LARGE_STEP_SECONDS)
        assert np.all(np.diff(times) > 0)


def write_sweep(path, steps, currents, phase):
    """A large-signal table with tones of the given peaks, the current of each step a phasor."""
    frequency = bench.CENTRE_LOW
    step = 1 / (frequency * 96)
    time = np.arange(0.0, len(steps) * bench.LARGE_STEP_SECONDS + step / 2, step)
    # each step's level holds until 10 ps past its end, as in the drive
    index = np.clip(((time - 10e-12) / bench.LARGE_STEP_SECONDS).astype(int), 0, len(steps) - 1)
    gate = np.array([s[0] for s in steps])[index]
    out = np.array([s[1] for s in steps])[index]
    current = np.asarray(currents)[index]
    angle = 2 * np.pi * frequency * time
    columns = [
        time,
        0.58 + gate * np.sin(angle),
        OUT_QUIESCENT + out * np.sin(angle + phase),
        # a source's current flows out of the circuit at its plus node
        -(0.0048 + np.abs(current) * np.sin(angle + np.angle(current))),
    ]
    lines = ["time v(gate_p) v(out_p) i(vout_p)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_phasors_of_each_step(tmp_path):
    print("reading back the gate, output and current of each step")
    steps = bench.large_signal_steps(RATIO, OUT_QUIESCENT)[:6]
    currents = [0.5e-3 * (k + 1) * np.exp(0.2j * k) for k in range(len(steps))]
    write_sweep(tmp_path / "large_signal.txt", steps, currents, np.angle(RATIO))
    gate, out, current = bench.large_signal_phasors(tmp_path, len(steps))
    # a sine of peak A is the phasor -j A
    # Linear interpolation of 96 points a period reads each tone 0.04% low.
    assert gate == pytest.approx(-1j * np.array([s[0] for s in steps]), rel=1e-3, abs=1e-6)
    assert out == pytest.approx(-1j * np.array([s[1] for s in steps]) * np.exp(1j * np.angle(RATIO)), rel=1e-3, abs=1e-6)
    assert current == pytest.approx(-1j * np.array(currents), rel=1e-3, abs=1e-9)
    with pytest.raises(MeasureError, match="ends"):
        bench.large_signal_phasors(tmp_path, len(steps) + 1)


def test_swing_ratio_at_the_band_centre(tmp_path):
    frequency = np.linspace(2.3e9, 2.6e9, 13)
    gate = 0.5 * np.exp(0.3j) * np.ones(frequency.size)
    source = 0.1j * np.ones(frequency.size)
    ratio = RATIO * (1 + (frequency - 2.44e9) / 1e9)
    out = ratio * (gate - source)
    lines = ["frequency v(out_p) v(out_p) v(xdut.gate_p) v(xdut.gate_p) v(xdut.source_p) v(xdut.source_p)"]
    for row in zip(frequency, out, gate, source):
        lines.append(" ".join([f"{row[0]:.9e}"] + [f"{part:.12e}" for value in row[1:] for part in (value.real, value.imag)]))
    (tmp_path / "swing_low.txt").write_text("\n".join(lines) + "\n")
    assert bench.swing_ratio(tmp_path) == pytest.approx(RATIO, rel=1e-9)
