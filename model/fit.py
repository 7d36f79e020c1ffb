"""Fit of the model's parameters to the block simulations"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, checks

BOLTZMANN = 1.380649e-23

# inductor loss of Q 10 at both band centres, as in the inductor models
BAND_LOW = 2.44e9
BAND_HIGH = 5.25e9
QUALITY = 10
SERIES_PER_HENRY = 2 * np.pi * BAND_LOW * BAND_HIGH / (QUALITY * (BAND_LOW + BAND_HIGH))
SHUNT_PER_HENRY = 2 * np.pi * QUALITY * (BAND_LOW + BAND_HIGH)

# ports of one side of the gm stage, and its trap port, which drives the trap alone
PORTS = ("gate", "source", "out")
TRAP_PORT = "trap"
STATES = ("low", "high")

# conductance that holds the model's node mid with the cascode off, S
# It is 2e-5 of the cascode's gm, and gm_stage stamps it as the model does.
MID_G = 1e-6


def lossy_inductor(omega, inductance):
    """Admittance of the Q-10 inductor: L with its series loss, in parallel with its shunt loss."""
    series = inductance * SERIES_PER_HENRY + 1j * omega * inductance
    return 1 / series + 1 / (inductance * SHUNT_PER_HENRY)


def reduce(nodal, external):
    """Admittance matrix at the external nodes, the others eliminated."""
    size = nodal.shape[-1]
    internal = [node for node in range(size) if node not in external]
    outer = np.ix_(external, external)
    if not internal:
        return nodal[..., outer[0], outer[1]]
    cross = nodal[..., external, :][..., internal]
    back = nodal[..., internal, :][..., external]
    inner = nodal[..., internal, :][..., internal]
    return nodal[..., external, :][..., external] - cross @ np.linalg.solve(inner, back)


def _admit(matrix, a, b, admittance):
    """Stamp a two-terminal admittance between nodes a and b (None is ground)."""
    for node in (a, b):
        if node is not None:
            matrix[..., node, node] += admittance
    if a is not None and b is not None:
        matrix[..., a, b] -= admittance
        matrix[..., b, a] -= admittance


def _transconductance(matrix, out, into, plus, minus, gain):
    """Stamp a current gain * (v(plus) - v(minus)) flowing from node out to node into."""
    for node, sign in ((out, 1), (into, -1)):
        if node is None:
            continue
        if plus is not None:
            matrix[..., node, plus] += sign * gain
        if minus is not None:
            matrix[..., node, minus] -= sign * gain


# gm stage

@dataclass
class Device:
    gate_r: float
    gate_source_c: float
    gate_drain_c: float
    cascode_tau: float
    feedback_c: float
    body_gm: float
    stack_g: float
    stack_c: float
    source_c: float
    feedback_r: float
    output_c: float
    shunt_g: dict
    bank_r: dict
    bank_c: dict


# nodes of one side of the model's gm stage
GATE, SOURCE, OUT, INNER, MID, BANK = range(6)


def _gm_nodal(frequency, g1, device, state):
    """Nodal matrix of one side of the model's gm stage, nodes GATE to BANK."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    nodal = np.zeros(omega.shape + (6, 6), complex)
    cascode_g = g1
    mid_c = max(device.cascode_tau * cascode_g - device.gate_drain_c, 1e-18)
    _admit(nodal, GATE, INNER, 1 / device.gate_r)
    _admit(nodal, INNER, SOURCE, 1j * omega * device.gate_source_c)
    _admit(nodal, INNER, MID, 1j * omega * device.gate_drain_c)
    _admit(nodal, OUT, GATE, 1 / (device.feedback_r + 1 / (1j * omega * device.feedback_c)))
    _admit(nodal, SOURCE, None, 1j * omega * device.source_c)
    _admit(nodal, OUT, SOURCE, device.stack_g + 1j * omega * device.stack_c)
    _admit(nodal, MID, None, 1j * omega * mid_c + MID_G)
    _transconductance(nodal, MID, SOURCE, INNER, SOURCE, g1)
    _transconductance(nodal, MID, SOURCE, None, SOURCE, device.body_gm)
    _transconductance(nodal, OUT, MID, None, MID, cascode_g)
    _admit(nodal, OUT, None, device.shunt_g[state] + 1j * omega * device.output_c)
    _admit(nodal, OUT, BANK, 1 / max(device.bank_r[state], 1e-3))
    _admit(nodal, BANK, None, 1j * omega * device.bank_c[state])
    return nodal


def gm_stage(frequency, g1, device, state):
    """Admittance matrix (gate, source, out) of one side of the model's gm stage.

    g1 is the small-signal transconductance from the DC sweep. The headroom term's slope is
    taken out at the quiescent point, so the drain adds no output conductance.
    """
    return reduce(_gm_nodal(frequency, g1, device, state), [GATE, SOURCE, OUT])


@dataclass
class DrainPaths:
    """Small-signal paths around the drain current of one side, source at ground, at one frequency.

    gate and out: the inner gate-source voltage per volt at the gate and per volt at the output.
    drain: the current into the output per ampere of drain current.
    """
    gate: complex
    out: complex
    drain: complex


def drain_paths(frequency, g1, device, state):
    """DrainPaths of the model's gm stage at one frequency, the gate and output driven."""
    frequency = checks.number(frequency, "frequency", positive=True)
    nodal = _gm_nodal(frequency, g1, device, state)
    inside = [INNER, MID, BANK]
    inner_block = nodal[np.ix_(inside, inside)]
    # inner nodes driven from each port, and from a drain current leaving MID
    from_gate = np.linalg.solve(inner_block, -nodal[inside, GATE])
    from_out = np.linalg.solve(inner_block, -nodal[inside, OUT])
    from_drain = np.linalg.solve(inner_block, -np.eye(3)[:, inside.index(MID)])
    return DrainPaths(gate=complex(from_gate[0]), out=complex(from_out[0]),
                      drain=complex(nodal[OUT, inside] @ from_drain))


_DEVICE_START = [6.0, 560.0, 60.0, 6.0, 5.0, 5.0, 0.1, 1.0, 50.0, 100.0, 100.0]
_DEVICE_SCALE = [1.0, 1e-15, 1e-15, 1e-12, 1e-15, 1e-3, 1e-3, 1e-15, 1e-15, 1.0, 1e-15]
_DEVICE_COUNT = len(_DEVICE_START)
_OUTPUT_START = {"low": [0.2, 3.0, 1400.0], "high": [0.2, 0.5, 200.0]}
_OUTPUT_SCALE = [1e-3, 1.0, 1e-15]


def _device_from(vector):
    values = [v * s for v, s in zip(vector[:_DEVICE_COUNT], _DEVICE_SCALE)]
    output = {}
    for index, state in enumerate(STATES):
        part = vector[_DEVICE_COUNT + 3 * index:_DEVICE_COUNT + 3 + 3 * index]
        output[state] = [v * s for v, s in zip(part, _OUTPUT_SCALE)]
    return Device(*values, shunt_g={s: output[s][0] for s in STATES},
                  bank_r={s: output[s][1] for s in STATES}, bank_c={s: output[s][2] for s in STATES})


def fit_device(frequency, measured, g1):
    """Fit the gm stage's capacitances, gate resistance, delay, body gm, the stack's
    conductance and capacitance, the source's capacitance and the output per state.

    measured[state] has shape (frequency, 3, 3), ports (gate, source, out), in S.
    Returns the Device and the largest error of any entry, relative to that entry's largest value.
    """
    frequency = checks.scale(frequency, "frequency")
    for state in STATES:
        if state not in measured or np.shape(measured[state]) != (frequency.size, 3, 3):
            raise MeasureError(f"admittances of the {state} state: expected shape ({frequency.size}, 3, 3)")
        if not np.all(np.isfinite(measured[state])):
            raise MeasureError(f"admittances of the {state} state hold NaN or infinity")
    # weigh each entry by its own largest value, so the small reverse coupling counts in full
    weights = {state: np.abs(measured[state]).max(axis=0) for state in STATES}

    def residual(vector):
        device = _device_from(vector)
        parts = []
        for state in STATES:
            error = (gm_stage(frequency, g1, device, state) - measured[state]) / weights[state]
            parts += [error.real.ravel(), error.imag.ravel()]
        return np.concatenate(parts)

    start = _DEVICE_START + _OUTPUT_START["low"] + _OUTPUT_START["high"]
    lower = [0.01, 1.0, 0.0, 0.01, 0.0, -100.0, 0.0, 0.0, 0.0, 0.0, 0.0] + [0.0, 0.0, 1.0] * 2
    upper = [1e3, 1e5, 1e4, 1e3, 1e3, 1e3, 1e3, 1e3, 1e4, 1e4, 1e4] + [1e3, 1e3, 1e5] * 2
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise MeasureError(f"gm stage fit did not converge: {result.message}")
    return _device_from(result.x), float(np.abs(residual(result.x)).max())


# cross-band trap

def trap_port(frequency, resistance, capacitance):
    """Admittance of one side's trap port: a series resistance and capacitance to ground."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    return 1 / (resistance + 1 / (1j * omega * capacitance))


def fit_trap(frequency, measured):
    """Fit a series resistance and capacitance to the trap port of each state.

    measured[state] is the admittance of one side's trap port against frequency, in S. Returns
    {state: (resistance, capacitance)} and the largest error, relative to each state's largest value.
    """
    frequency = checks.scale(frequency, "frequency")
    fitted, worst = {}, 0.0
    for state in STATES:
        admittance = np.asarray(measured.get(state, []), complex)
        if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
            raise MeasureError(f"trap admittance of the {state} state: expected {frequency.size} finite values")
        weight = np.abs(admittance).max()
        # start from the impedance at the lowest frequency
        impedance = 1 / admittance[0]
        start = [max(impedance.real, 0.1), -1e15 / (2 * np.pi * frequency[0] * impedance.imag)]

        def residual(vector, admittance=admittance, weight=weight):
            error = (trap_port(frequency, vector[0], vector[1] * 1e-15) - admittance) / weight
            return np.concatenate([error.real, error.imag])

        result = least_squares(residual, start, bounds=([0.0, 1.0], [1e5, 1e5]), x_scale="jac")
        if not result.success:
            raise MeasureError(f"trap fit of the {state} state did not converge: {result.message}")
        fitted[state] = (float(result.x[0]), float(result.x[1] * 1e-15))
        worst = max(worst, float(np.abs(residual(result.x)).max()))
    return fitted, worst


# input match

MATCH_NAMES = ("bond_l", "pad_c", "series_l", "series_c", "shunt_l")
_MATCH_SCALE = [1e-9, 1e-15, 1e-9, 1e-15, 1e-9]
_MATCH_START = [1.0, 40.0, 2.0, 400.0, 3.0]


def input_match(frequency, values):
    """Admittance matrix (rf, gate) of the model's input network, shunt inductor to ground."""
    bond_l, pad_c, series_l, series_c, shunt_l = values
    omega = 2 * np.pi * np.asarray(frequency, float)
    rf, gate, pad, series = range(4)
    nodal = np.zeros(omega.shape + (4, 4), complex)
    _admit(nodal, rf, pad, lossy_inductor(omega, bond_l))
    _admit(nodal, pad, None, 1j * omega * pad_c)
    _admit(nodal, pad, series, lossy_inductor(omega, series_l))
    _admit(nodal, series, gate, 1j * omega * series_c)
    _admit(nodal, gate, None, lossy_inductor(omega, shunt_l))
    return reduce(nodal, [rf, gate])


def fit_match(frequency, measured):
    """Fit the five elements of the input network; returns a dict and the largest relative error."""
    frequency = checks.scale(frequency, "frequency")
    if np.shape(measured) != (frequency.size, 2, 2) or not np.all(np.isfinite(measured)):
        raise MeasureError(f"input match admittances: expected finite values of shape ({frequency.size}, 2, 2)")
    weight = np.abs(measured).max(axis=(1, 2))[:, None, None]

    def residual(vector):
        values = [v * s for v, s in zip(vector, _MATCH_SCALE)]
        error = (input_match(frequency, values) - measured) / weight
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    result = least_squares(residual, _MATCH_START, bounds=([0.01] * 5, [1e4] * 5), x_scale="jac")
    if not result.success:
        raise MeasureError(f"input match fit did not converge: {result.message}")
    values = {name: v * s for name, v, s in zip(MATCH_NAMES, result.x, _MATCH_SCALE)}
    return values, float(np.abs(residual(result.x)).max())


# drain current

@dataclass
class Drain:
    quiescent_current: float
    g1: float
    g2: float
    g3: float
    out_quiescent: float
    out_slope: float
    knee_offset: float
    knee_per_amp: float
    knee_width: float

    def current(self, swing, out):
        """Drain current of one side at gate-source swing u and output voltage out."""
        polynomial = self.quiescent_current + self.g1 * swing + self.g2 * swing ** 2 + self.g3 * swing ** 3
        return polynomial * headroom(out, self.knee_offset + self.knee_per_amp * polynomial,
                                     self.out_slope, self.out_quiescent, self.knee_width)

    def headroom_slope(self):
        """Slope of the headroom term against the output at the quiescent point, per volt."""
        knee = self.knee_offset + self.knee_per_amp * self.quiescent_current
        level = np.tanh((self.out_quiescent - knee) / self.knee_width)
        return float(self.out_slope + (1 - level ** 2) / (self.knee_width * level))

    def signal_current(self, swing, out):
        """The model's drain current about the quiescent point.

        The headroom term's slope at the quiescent point is taken out, because the output
        conductance at the band centres comes from the fit of the core's output admittance.
        """
        linear = self.quiescent_current * (1 + self.headroom_slope() * (out - self.out_quiescent))
        return self.current(swing, out) - linear


def headroom(out, knee, slope, out_quiescent, width):
    """Share of the drain current left at output voltage out, one at the quiescent point."""
    return (1 + slope * (out - out_quiescent)) * np.tanh((out - knee) / width) / np.tanh((out_quiescent - knee) / width)


def fit_cubic(swing, current, swing_limit):
    """Fit the quiescent current and the cubic to a DC sweep of one side's gate at the quiescent output.

    swing: gate-source swing about the quiescent point; current: drain current, A. The cubic is
    fitted within |swing| <= swing_limit. Returns (quiescent_current, g1, g2, g3) and the largest
    error relative to the largest current fitted.
    """
    swing = checks.scale(swing, "swing")
    current = checks.matching(swing, checks.vector(current, "drain current", allow_complex=False), "drain current")
    columns = np.abs(swing) <= swing_limit + 1e-12
    if np.count_nonzero(columns) < 7:
        raise MeasureError("DC sweep holds too few points inside the fitted range")
    if not np.any(np.isclose(swing, 0.0, atol=1e-9)):
        raise MeasureError("DC sweep has no point at the quiescent gate voltage")
    quiescent_current = float(np.interp(0.0, swing, current))
    if quiescent_current <= 0:
        raise MeasureError("no drain current at the quiescent point")
    cubic = np.polynomial.polynomial.polyfit(swing[columns], current[columns] - quiescent_current, 3)
    if cubic[1] <= 0:
        raise MeasureError("fitted transconductance is not positive")
    # the constant term is the quiescent current, fitted apart
    fitted = quiescent_current + np.polynomial.polynomial.polyval(swing[columns], [0.0, *cubic[1:]])
    error = np.abs(fitted - current[columns]).max() / np.abs(current[columns]).max()
    return (quiescent_current, float(cubic[1]), float(cubic[2]), float(cubic[3])), float(error)


# large-signal drain current

# samples of one period in the describing function
PERIOD_SAMPLES = 128


def fundamental(drain, inner, out, samples=PERIOD_SAMPLES):
    """Fundamental phasor of the model's signal drain current for each pair of swings.

    inner and out are phasors of the gate-source and output swings; u = Re(inner e^(j theta)) and
    the output is out_quiescent + Re(out e^(j theta)) over one period.
    """
    inner = np.atleast_1d(np.asarray(inner, complex))
    out = np.atleast_1d(np.asarray(out, complex))
    turn = np.exp(2j * np.pi * np.arange(samples) / samples)
    swing = np.real(inner[:, None] * turn)
    output = drain.out_quiescent + np.real(out[:, None] * turn)
    return 2 * np.mean(drain.signal_current(swing, output) * np.conj(turn), axis=1)


def deficit(drain, paths, gate, out):
    """Fundamental of the current into the model's output less its small-signal part, at each step.

    gate and out are phasors of the gate-source and output swings at the ports of the gm stage.
    """
    out = np.asarray(out, complex)
    inner = paths.gate * np.asarray(gate, complex) + paths.out * out
    return paths.drain * (fundamental(drain, inner, out) - drain.g1 * inner)


def small_signal_part(gate, out, current):
    """Split the output current of a large-signal sweep into its small-signal part and the rest.

    The first step drives the gate alone and the second the output alone, both small; from them
    come the forward and output admittances at the tone. Returns (forward, output) and, for the
    steps after those two, the current less forward * gate + output * out.
    """
    gate = checks.vector(gate, "gate phasors")
    out = checks.matching(gate, checks.vector(out, "output phasors"), "output phasors")
    current = checks.matching(gate, checks.vector(current, "current phasors"), "current phasors")
    if gate.size < 3:
        raise MeasureError("a large-signal sweep needs two calibration steps and at least one more")
    pair = np.array([[gate[0], out[0]], [gate[1], out[1]]])
    if abs(out[0]) > 0.1 * abs(gate[0]) or abs(gate[1]) > 0.1 * abs(out[1]):
        raise MeasureError("the first two steps must drive the gate alone and then the output alone")
    forward, output = np.linalg.solve(pair, current[:2])
    rest = current[2:] - forward * gate[2:] - output * out[2:]
    return (complex(forward), complex(output)), rest


# headroom terms: out_slope, knee_offset, knee_per_amp, knee_width
HEADROOM_NAMES = ("out_slope", "knee_offset", "knee_per_amp", "knee_width")
_HEADROOM_START = [0.02, -0.2, 20.0, 0.3]
# out_slope stays at zero or above, so the current never falls as the output rises.
_HEADROOM_LOWER = [0.0, -1.0, 0.0, 0.02]
_HEADROOM_UPPER = [1.0, 1.0, 1e3, 1.0]


def fit_headroom(cubic, out_quiescent, paths, gate, out, measured):
    """Fit the headroom terms to the fundamental of the output current at each step of a
    large-signal sweep.

    cubic: (quiescent_current, g1, g2, g3) from fit_cubic; paths: DrainPaths at the tone;
    gate, out: phasors of the gate-source and output swings at each step; measured: the output
    current less its small-signal part, from small_signal_part. Returns the Drain and the largest
    error relative to the largest small-signal current of the drain.
    """
    gate = checks.vector(gate, "gate phasors")
    out = checks.matching(gate, checks.vector(out, "output phasors"), "output phasors")
    measured = checks.matching(gate, checks.vector(measured, "measured current"), "measured current")
    if gate.size < len(HEADROOM_NAMES) + 1:
        raise MeasureError(f"a headroom fit needs more than {len(HEADROOM_NAMES)} steps, got {gate.size}")
    scale = np.abs(paths.drain * cubic[1] * (paths.gate * gate + paths.out * out)).max()

    def drain_from(vector):
        return Drain(*cubic, out_quiescent, *vector)

    def residual(vector):
        error = (deficit(drain_from(vector), paths, gate, out) - measured) / scale
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, _HEADROOM_START, bounds=(_HEADROOM_LOWER, _HEADROOM_UPPER), x_scale="jac")
    if not result.success:
        raise MeasureError(f"headroom fit did not converge: {result.message}")
    drain = drain_from(result.x)
    return drain, float(np.abs(deficit(drain, paths, gate, out) - measured).max() / scale)


def drain_noise(frequency, density, gate_r, transfer, temperature):
    """White drain noise current of one side, A^2/Hz, that leaves the gate resistance's share out.

    density: output current noise of one side, A^2/Hz; transfer: |output current / gate voltage|.
    The figure is the mean over the given frequencies, and must be positive.
    """
    density = checks.vector(density, "noise density", allow_complex=False)
    transfer = checks.matching(density, checks.vector(transfer, "transfer", allow_complex=False), "transfer")
    kelvin = checks.number(temperature, "temperature", positive=True)
    drain = density - 4 * BOLTZMANN * kelvin * gate_r * transfer ** 2
    if np.any(drain <= 0):
        raise MeasureError("the gate resistance alone gives more noise than the stage")
    return float(np.mean(drain))
