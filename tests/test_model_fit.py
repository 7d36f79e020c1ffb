"""Fit of the model's parameters"""

import numpy as np
import pytest

from measure import MeasureError, ngspice
from model import bench, fit

FREQUENCY = np.linspace(1e9, 7e9, 31)


def known_device():
    return fit.Device(gate_r=3.0, gate_source_c=420e-15, gate_drain_c=90e-15, cascode_tau=7e-12,
                      feedback_c=6e-15, body_gm=9e-3, stack_g=0.15e-3, stack_c=1.1e-15,
                      source_c=80e-15, feedback_r=300.0, output_c=150e-15,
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


def test_trap_fit_recovers_each_state():
    print("fitting the trap port of each state to its own admittance")
    known = {"low": (40.0, 66e-15), "high": (3.2, 0.57e-12)}
    measured = {state: fit.trap_port(FREQUENCY, *values) for state, values in known.items()}
    found, error = fit.fit_trap(FREQUENCY, measured)
    assert error < 1e-6
    for state, (resistance, capacitance) in known.items():
        assert found[state][0] == pytest.approx(resistance, rel=1e-4), state
        assert found[state][1] == pytest.approx(capacitance, rel=1e-4), state


def test_trap_fit_refuses_a_missing_state():
    measured = {"low": fit.trap_port(FREQUENCY, 40.0, 66e-15)}
    with pytest.raises(MeasureError):
        fit.fit_trap(FREQUENCY, measured)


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
    measured = {state: fit.gm_stage(FREQUENCY, 48e-3, device, state) for state in fit.STATES}
    found, error = fit.fit_device(FREQUENCY, measured, 48e-3)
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
    measured = {state: fit.gm_stage(FREQUENCY, 48e-3, device, state) for state in fit.STATES}
    swapped = {"low": measured["high"], "high": measured["low"]}
    found, _ = fit.fit_device(FREQUENCY, swapped, 48e-3)
    assert found.bank_c["low"] == pytest.approx(device.bank_c["high"], rel=1e-3)
    assert found.bank_c["high"] == pytest.approx(device.bank_c["low"], rel=1e-3)


def test_gm_stage_fit_refuses_a_missing_state():
    device = known_device()
    with pytest.raises(MeasureError):
        fit.fit_device(FREQUENCY, {"low": fit.gm_stage(FREQUENCY, 48e-3, device, "low")}, 48e-3)


def test_cubic_fit_recovers_the_terms():
    print("fitting the cubic to a DC sweep made from known terms")
    drain = known_drain()
    swing = np.round(np.arange(-0.2, 0.2001, 0.01), 6)
    current = drain.quiescent_current + drain.g1 * swing + drain.g2 * swing ** 2 + drain.g3 * swing ** 3
    cubic, error = fit.fit_cubic(swing, current, 0.15)
    assert error < 1e-9
    assert cubic == pytest.approx((drain.quiescent_current, drain.g1, drain.g2, drain.g3), rel=1e-6)


def test_cubic_fit_refuses_a_sweep_without_the_quiescent_point():
    drain = known_drain()
    swing = np.arange(-0.195, 0.2, 0.01)
    with pytest.raises(MeasureError, match="quiescent"):
        fit.fit_cubic(swing, drain.current(swing, drain.out_quiescent), 0.15)
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_cubic(np.arange(-0.2, 0.2001, 0.1), np.full(5, 4.8e-3), 0.15)


def test_signal_current_is_flat_at_the_quiescent_point():
    print("no current and no output conductance left at the quiescent point")
    drain = known_drain()
    assert drain.signal_current(0.0, drain.out_quiescent) == pytest.approx(0.0, abs=1e-12)
    step = 1e-5
    slope = (drain.signal_current(0.0, drain.out_quiescent + step)
             - drain.signal_current(0.0, drain.out_quiescent - step)) / (2 * step)
    assert abs(slope) < 1e-9
    # the slope taken out is more than out_slope alone, because of the knee
    assert drain.headroom_slope() > drain.out_slope


# large-signal drain current

def test_drain_paths_give_the_forward_admittance():
    print("without Cgd and reverse coupling, the forward admittance is the product of the paths")
    device = known_device()
    device.gate_drain_c = 0.0
    device.feedback_c = 1e-24
    paths = fit.drain_paths(2.44e9, 48e-3, device, "low")
    forward = fit.gm_stage(2.44e9, 48e-3, device, "low")[2, 0]
    assert paths.drain * 48e-3 * paths.gate == pytest.approx(forward, rel=1e-6)
    assert abs(paths.out) < 1e-12
    # the cascode passes the drain current with a delay of about cascode_tau
    assert abs(paths.drain) == pytest.approx(1.0, abs=0.05)
    assert -np.angle(paths.drain) == pytest.approx(2 * np.pi * 2.44e9 * device.cascode_tau, rel=0.2)


def far_knee(g3):
    """A drain with a cubic alone: the knee lies far below any output."""
    return fit.Drain(quiescent_current=4.8e-3, g1=48e-3, g2=0.0, g3=g3, out_quiescent=1.1,
                     out_slope=0.0, knee_offset=-100.0, knee_per_amp=0.0, knee_width=1.0)


def test_describing_function_of_a_cubic():
    print("the fundamental of g3 u^3 is 3/4 g3 |U|^2 U")
    paths = fit.DrainPaths(gate=0.98 - 0.02j, out=1e-3j, drain=0.97 - 0.1j)
    gate = np.array([0.02, 0.05 * np.exp(0.3j), 0.1j])
    out = -8.0 * gate
    inner = paths.gate * gate + paths.out * out
    found = fit.deficit(far_knee(-0.45), paths, gate, out)
    assert found == pytest.approx(paths.drain * 0.75 * -0.45 * np.abs(inner) ** 2 * inner, rel=1e-9)
    assert fit.deficit(far_knee(0.0), paths, gate, out) == pytest.approx(np.zeros(3), abs=1e-15)


def test_small_signal_part_recovers_the_admittances():
    print("two calibration steps give the forward and output admittances")
    forward, output = 47e-3 - 9e-3j, 1.6e-3 + 22.5e-3j
    gate = np.array([0.01, 1e-5, 0.05, 0.08, 0.08])
    out = np.array([2e-5j, 0.1, -0.4, -0.7, -0.55])
    rest = np.array([0.0, 0.0, -0.1e-3, -0.5e-3 + 0.1e-3j, -0.3e-3])
    (found_forward, found_output), found = fit.small_signal_part(gate, out, forward * gate + output * out + rest)
    assert found_forward == pytest.approx(forward, rel=1e-9)
    assert found_output == pytest.approx(output, rel=1e-9)
    assert found == pytest.approx(rest[2:], abs=1e-12)


def test_small_signal_part_refuses_steps_that_drive_both_ports():
    gate = np.array([0.01, 0.02, 0.05])
    out = np.array([0.0, 0.1, -0.4])
    with pytest.raises(MeasureError, match="alone"):
        fit.small_signal_part(gate, out, np.ones(3, complex))
    with pytest.raises(MeasureError, match="two calibration steps"):
        fit.small_signal_part(gate[:2], out[:2], np.ones(2, complex))


def known_sweep(ratio=-9.0 + 1.0j):
    """Gate and output phasors of a large-signal sweep as the model bench steps it."""
    gate, out = [], []
    for swing in (0.03, 0.05, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12):
        for share in (1.0, 0.85, 0.7):
            if 1.1 - share * abs(ratio) * swing >= 0.25:
                gate.append(swing)
                out.append(share * ratio * swing)
    return np.array(gate, complex), np.array(out)


def test_headroom_fit_recovers_a_known_drain():
    print("fitting the headroom terms to the describing function of known terms")
    drain = known_drain()
    paths = fit.drain_paths(2.44e9, drain.g1, known_device(), "low")
    gate, out = known_sweep()
    measured = fit.deficit(drain, paths, gate, out)
    cubic = (drain.quiescent_current, drain.g1, drain.g2, drain.g3)
    found, error = fit.fit_headroom(cubic, drain.out_quiescent, paths, gate, out, measured)
    assert error < 1e-3
    assert fit.deficit(found, paths, gate, out) == pytest.approx(measured, abs=1e-3 * np.abs(measured).max())
    # the knee at the largest current of the sweep lies where the known one does
    current = drain.quiescent_current + drain.g1 * 0.12
    assert found.knee_offset + found.knee_per_amp * current == pytest.approx(
        drain.knee_offset + drain.knee_per_amp * current, abs=0.05)


def test_headroom_fit_refuses_a_short_sweep():
    paths = fit.DrainPaths(gate=1.0, out=0.0, drain=1.0)
    gate, out = known_sweep()
    with pytest.raises(MeasureError, match="steps"):
        fit.fit_headroom((4.8e-3, 48e-3, 0.0, 0.0), 1.1, paths, gate[:4], out[:4], np.zeros(4, complex))
    with pytest.raises(MeasureError):
        fit.fit_headroom((4.8e-3, 48e-3, 0.0, 0.0), 1.1, paths, gate, out[:-1], np.zeros(gate.size, complex))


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
    assert ngspice.read_printed(path, ["out_quiescent"])["supply_current"] == pytest.approx(0.01015)
    with pytest.raises(MeasureError, match="no tank_l"):
        ngspice.read_printed(path, ["tank_l"])
    path.write_text("out_quiescent = garbled\n")
    with pytest.raises(MeasureError, match="unparsed"):
        ngspice.read_printed(path, ["out_quiescent"])


# power-down and wake-up

def ac_table(path, gains_db):
    """An AC table of the model bench's columns whose differential gain at each frequency is given in dB."""
    lines = ["frequency v(out_p) v(out_p) v(out_n) v(out_n) v(emf_p) v(emf_p) v(emf_n) v(emf_n)"]
    for frequency, value in gains_db.items():
        half = 0.5 * 10 ** (value / 20)
        lines.append(f"{frequency:.6e} {half:.9e} 0 {-half:.9e} 0 0.5 0 -0.5 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_largest_off_gain_in_both_orders(tmp_path):
    print("the largest of four gains at the band centres, 10 dB at 1 GHz left out")
    low = ac_table(tmp_path / "off_low.txt", {1e9: 10.0, 2.44e9: -30.0, 5.25e9: -40.0, 7e9: -50.0})
    high = ac_table(tmp_path / "off_high.txt", {1e9: 10.0, 2.44e9: -45.0, 5.25e9: -20.0, 7e9: -50.0})
    assert bench.largest_gain_db([low, high]) == pytest.approx(-20.0, abs=1e-6)
    assert bench.largest_gain_db([high, low]) == pytest.approx(-20.0, abs=1e-6)
    assert bench.largest_gain_db([low]) == pytest.approx(-30.0, abs=1e-6)


def test_largest_off_gain_refuses_missing_tables(tmp_path):
    with pytest.raises(MeasureError):
        bench.largest_gain_db([])
    with pytest.raises(MeasureError):
        bench.largest_gain_db([tmp_path / "off_low.txt"])
    narrow = ac_table(tmp_path / "narrow.txt", {1e9: -30.0, 3e9: -30.0})
    with pytest.raises(MeasureError, match="outside the sweep"):
        bench.largest_gain_db([narrow])


def test_operating_point_fallback_fails(tmp_path):
    converged = ("Warning: singular matrix:  check node n.xdut.xcore.x206.nsg13_lv_nmos#NOI\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    log = tmp_path / "wake.log"
    log.write_text(converged)
    ngspice.check_operating_point(log)
    for line in ("Warning: source stepping failed", "Warning: Dynamic gmin stepping failed", "Note: Transient op started",
                 "Note: Transient op finished successfully", "op simulation(s) aborted"):
        log.write_text(converged + line + "\n")
        with pytest.raises(MeasureError, match="did not converge"):
            ngspice.check_operating_point(log)
    with pytest.raises(MeasureError, match="no such simulator log"):
        ngspice.check_operating_point(tmp_path / "missing.log")


def test_powered_down_state(tmp_path):
    path = tmp_path / "off_op_low.txt"
    path.write_text("vg1 = 1.049e-04\nvcas = 1.051e-04\nsupply_current = 1.0002e-04\n")
    values = bench.check_powered_down(path, {"vg1": 0.05, "vcas": 0.05})
    assert values["supply_current"] == pytest.approx(1.0002e-4)
    path.write_text("vg1 = 6.2e-01\nvcas = 1.051e-04\n")
    with pytest.raises(MeasureError, match="not powered down"):
        bench.check_powered_down(path, {"vg1": 0.05, "vcas": 0.05})
    path.write_text("vg1 = 1.0e-04\n")
    with pytest.raises(MeasureError, match="no vcas"):
        bench.check_powered_down(path, {"vg1": 0.05, "vcas": 0.05})


FLOOR = 0.01
STOP = 150e-9


def wake_run(tau, stop=STOP, drift=0.0, extra=0.0):
    """A -40 dBm tone at 2.44 GHz; the output of 20 dB gain rises as 1 - exp(-t / tau) from a floor
    of 1%. drift adds a share per second at the end, extra a tone that the fit does not know."""
    step = 1 / (bench.CENTRE_LOW * 24)
    time = np.arange(0.0, stop + step / 2, step)
    peak = 8.944e-3
    emf = peak * np.sin(2 * np.pi * bench.CENTRE_LOW * time)
    envelope = FLOOR + (1 - FLOOR) * (1 - np.exp(-time / tau))
    envelope = envelope * (1 + drift * np.clip(time - (stop - 20e-9), 0, None))
    output = 10 * peak * envelope * np.cos(2 * np.pi * bench.CENTRE_LOW * time + 0.4) \
        + extra * np.sin(2 * np.pi * 3.7e9 * time)
    return time, emf, output


def expected_wake(tau):
    """End of the first 2 ns window, counted from 0, whose mean envelope stays within 0.5 dB."""
    window = bench.WAKE_WINDOW_SECONDS
    # mean of the envelope over the window ending at t: 1 - (1 - FLOOR) exp(-t / tau) tau (e^(w / tau) - 1) / w
    spread = (1 - FLOOR) * tau * (np.exp(window / tau) - 1) / window
    return tau * np.log(spread / (1 - 10 ** (-0.5 / 20)))


def test_wake_time_of_a_known_lag():
    print("a 10 ns lag reads about 29.8 ns, a 15 ns lag about half as long again")
    for tau in (10e-9, 15e-9):
        seconds, settled = bench.wake_seconds(*wake_run(tau), 0.0, "known lag")
        assert settled == pytest.approx(20.0, abs=0.01)
        # the crossing is interpolated between window ends 2 ns apart
        assert seconds == pytest.approx(expected_wake(tau), abs=0.3e-9)


def test_wake_time_counts_from_the_start():
    time, emf, output = wake_run(10e-9)
    shifted = bench.wake_seconds(time, emf, output, 4e-9, "start at 4 ns")[0]
    assert shifted == pytest.approx(expected_wake(10e-9) - 4e-9, abs=0.3e-9)


def test_wake_time_refuses_a_drifting_or_void_run():
    with pytest.raises(MeasureError, match="drifts"):
        bench.wake_seconds(*wake_run(10e-9, drift=1.5e6), 0.0, "drifting")
    with pytest.raises(MeasureError, match="void"):
        bench.wake_seconds(*wake_run(10e-9, extra=0.01), 0.0, "void")


def test_wake_table_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(emf_p) v(emf_n) v(out_p) v(out_n)\n0 0 0 0 0\n1e-12 nan 0 0 0\n")
    with pytest.raises(MeasureError):
        bench.wake_table(path, "garbled")
    with pytest.raises(MeasureError):
        bench.wake_table(tmp_path / "missing.txt", "missing")


def test_lag_fit_recovers_a_known_time_constant():
    print("fitting the lag to the wake time of a 12 ns lag")
    target = bench.wake_seconds(*wake_run(12e-9), 0.0, "target")[0]
    tau, wake = bench.fit_wake_tau(target, lambda trial: bench.wake_seconds(*wake_run(trial), 0.0, "trial")[0])
    assert tau == pytest.approx(12e-9, rel=0.02)
    assert wake == pytest.approx(target, rel=bench.WAKE_MATCH)


def test_lag_fit_of_a_linear_wake():
    tau, wake = bench.fit_wake_tau(62e-9, lambda trial: 3 * trial + 2e-9)
    assert tau == pytest.approx(20e-9, rel=0.01)
    assert wake == pytest.approx(62e-9, rel=bench.WAKE_MATCH)


def test_lag_fit_refuses_what_it_cannot_reach():
    with pytest.raises(MeasureError, match="not within"):
        bench.fit_wake_tau(60e-9, lambda trial: 5e-9)
    for target in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasureError):
            bench.fit_wake_tau(target, lambda trial: 3 * trial)
