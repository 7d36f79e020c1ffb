"""Fit of the model's parameters"""

import numpy as np
import pytest

from measure import MeasureError
from model import bench, fit

FREQUENCY = np.linspace(1e9, 7e9, 31)


def known_device():
    return fit.Device(gate_r=3.0, gate_source_c=420e-15, gate_drain_c=90e-15, cascode_tau=7e-12,
                      feedback_c=6e-15, body_gm=9e-3, stack_g=0.15e-3, stack_c=1.1e-15,
                      source_c=80e-15, feedback_r=300.0,
                      shunt_g={"low": 0.1e-3, "high": 0.3e-3}, bank_r={"low": 2.8, "high": 0.5},
                      bank_c={"low": 1.45e-12, "high": 0.2e-12})


def known_drain():
    return fit.Drain(quiescent_current=4.8e-3, g1=48e-3, g2=0.07, g3=-0.45, out_quiescent=1.1,
                     out_slope=0.07, knee_offset=-0.6, knee_per_amp=60.0, knee_width=0.3)


def test_input_match_fit_recovers_its_elements():
    print("fitting the input network to its own admittances")
    values = [1.0e-9, 50e-15, 1.9e-9, 480e-15, 3.67e-9]
    measured = fit.input_match(FREQUENCY, values)
    found, error = fit.fit_match(FREQUENCY, measured)
    assert error < 1e-6
    for name, value in zip(fit.MATCH_NAMES, values):
        assert found[name] == pytest.approx(value, rel=1e-4), name


def test_input_match_fit_refuses_garbled_input():
    measured = fit.input_match(FREQUENCY, [1.0e-9, 50e-15, 1.9e-9, 480e-15, 3.67e-9])
    measured[3, 0, 1] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_match(FREQUENCY, measured)
    with pytest.raises(MeasureError):
        fit.fit_match(FREQUENCY, measured[:, :1, :])


def test_gm_stage_fit_recovers_the_device():
    print("fitting the gm stage to its own admittances in both states")
    device = known_device()
    measured = {state: fit.gm_stage(FREQUENCY, 48e-3, 0.05e-3, device, state) for state in fit.STATES}
    found, error = fit.fit_device(FREQUENCY, measured, 48e-3, 0.05e-3)
    assert error < 1e-4
    assert found.gate_source_c == pytest.approx(device.gate_source_c, rel=1e-3)
    assert found.gate_drain_c == pytest.approx(device.gate_drain_c, rel=1e-3)
    assert found.feedback_c == pytest.approx(device.feedback_c, rel=1e-3)
    assert found.body_gm == pytest.approx(device.body_gm, rel=1e-3)
    assert found.stack_g == pytest.approx(device.stack_g, rel=1e-3)
    assert found.stack_c == pytest.approx(device.stack_c, rel=1e-2)
    assert found.source_c == pytest.approx(device.source_c, rel=1e-3)
    assert found.feedback_r == pytest.approx(device.feedback_r, rel=1e-2)
    for state in fit.STATES:
        assert found.bank_c[state] == pytest.approx(device.bank_c[state], rel=1e-3)
        assert found.bank_r[state] == pytest.approx(device.bank_r[state], rel=1e-2)


def test_gm_stage_fit_tells_the_states_apart():
    device = known_device()
    measured = {state: fit.gm_stage(FREQUENCY, 48e-3, 0.0, device, state) for state in fit.STATES}
    swapped = {"low": measured["high"], "high": measured["low"]}
    found, _ = fit.fit_device(FREQUENCY, swapped, 48e-3, 0.0)
    assert found.bank_c["low"] == pytest.approx(device.bank_c["high"], rel=1e-3)
    assert found.bank_c["high"] == pytest.approx(device.bank_c["low"], rel=1e-3)


def test_gm_stage_fit_refuses_a_missing_state():
    device = known_device()
    with pytest.raises(MeasureError):
        fit.fit_device(FREQUENCY, {"low": fit.gm_stage(FREQUENCY, 48e-3, 0.0, device, "low")}, 48e-3, 0.0)


def test_drain_fit_recovers_the_cubic_and_headroom():
    print("fitting the drain current to a sweep made from known terms")
    drain = known_drain()
    swing = np.round(np.arange(-0.2, 0.2001, 0.01), 6)
    out = np.round(np.arange(0.1, 2.2001, 0.1), 6)
    grid_out, grid_swing = np.meshgrid(out, swing, indexing="ij")
    current = drain.current(grid_swing, grid_out)
    # the cubic is fitted at out_quiescent, which lies between rows, so allow the interpolation
    found, error = fit.fit_drain(swing, out, current, 1.1, 0.15, 0.1)
    assert error < 0.01
    assert found.g1 == pytest.approx(drain.g1, rel=0.02)
    assert found.g3 == pytest.approx(drain.g3, rel=0.05)
    assert found.quiescent_current == pytest.approx(drain.quiescent_current, rel=1e-3)


def test_drain_fit_refuses_a_sweep_without_the_quiescent_point():
    drain = known_drain()
    swing = np.arange(-0.195, 0.2, 0.01)
    out = np.arange(0.1, 2.2001, 0.1)
    grid_out, grid_swing = np.meshgrid(out, swing, indexing="ij")
    with pytest.raises(MeasureError, match="quiescent"):
        fit.fit_drain(swing, out, drain.current(grid_swing, grid_out), 1.1, 0.15, 0.1)


def test_signal_current_is_zero_at_the_quiescent_point():
    drain = known_drain()
    assert drain.signal_current(0.0, drain.out_quiescent) == pytest.approx(0.0, abs=1e-12)
    assert drain.output_g() < drain.quiescent_current * drain.out_slope


def test_drain_noise_takes_out_the_gate_resistance():
    print("a drain noise of 1e-21 A^2/Hz under the gate resistance's share")
    kelvin = 300.0
    transfer = np.array([0.048, 0.046])
    gate = 4 * fit.BOLTZMANN * kelvin * 3.0 * transfer ** 2
    found = fit.drain_noise([2.44e9, 5.25e9], gate + 1e-21, 3.0, transfer, kelvin)
    assert found == pytest.approx(1e-21, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.drain_noise([2.44e9, 5.25e9], gate * 0.5, 3.0, transfer, kelvin)


def test_gain_error_is_the_larger_in_both_orders():
    transistor = {"2g4": 20.0, "5g2": 22.0}
    assert bench.gain_error_db(transistor, {"2g4": 20.3, "5g2": 21.2}) == pytest.approx(0.8)
    assert bench.gain_error_db(transistor, {"2g4": 20.8, "5g2": 21.7}) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        bench.gain_error_db(transistor, {"2g4": 20.0})


def test_printed_values_must_parse(tmp_path):
    path = tmp_path / "quiescent.txt"
    path.write_text("out_quiescent = 1.0955e+00\nsupply_current = 1.015e-02\n")
    assert bench.read_printed(path, ["out_quiescent"])["supply_current"] == pytest.approx(0.01015)
    with pytest.raises(MeasureError, match="no tank_l"):
        bench.read_printed(path, ["tank_l"])
    path.write_text("out_quiescent = garbled\n")
    with pytest.raises(MeasureError, match="unparsed"):
        bench.read_printed(path, ["out_quiescent"])
