"""S-parameters of the four-port and its mixed modes"""

import re
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError, checks

PORTS = ("in_p", "in_n", "out_p", "out_n")


def _network(frequency, s, z0):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def _reference(network, ports):
    """Return the one real reference impedance of an skrf network with the given port count."""
    if not isinstance(network, skrf.Network):
        raise MeasureError("expected an skrf.Network")
    if network.nports != ports:
        raise MeasureError(f"expected a {ports}-port, got {network.nports} ports")
    z0 = np.asarray(network.z0)
    if np.any(np.abs(z0.imag) > 0) or np.ptp(z0.real) > 1e-9 * np.abs(z0.real).max():
        raise MeasureError("ports must share one real reference impedance")
    return float(z0.real.flat[0])


def four_port(frequency, voltages, currents, z0=50.0):
    """S of the four-port from four runs, each driving one port through z0.

    voltages and currents have shape (run, port, frequency); currents flow into the circuit.
    """
    frequency = checks.scale(frequency, "frequency")
    z0 = checks.number(z0, "z0", positive=True)
    arrays = []
    for name, values in (("voltages", voltages), ("currents", currents)):
        array = np.asarray(values)
        if not np.issubdtype(array.dtype, np.number):
            raise MeasureError(f"{name}: not numeric")
        if array.shape != (4, 4, frequency.size):
            raise MeasureError(f"{name}: shape {array.shape}, expected (4, 4, {frequency.size})")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: holds NaN or infinity")
        arrays.append(array.astype(complex))
    voltage, current = arrays

    # waves per frequency, ports in rows and runs in columns
    incident = ((voltage + z0 * current) / (2 * np.sqrt(z0))).transpose(2, 1, 0)
    reflected = ((voltage - z0 * current) / (2 * np.sqrt(z0))).transpose(2, 1, 0)
    if np.any(np.linalg.cond(incident) > 1e9):
        raise MeasureError("the four runs do not excite independent incident waves")

    # S = B A^-1, solved as A^T S^T = B^T
    s = np.linalg.solve(incident.transpose(0, 2, 1), reflected.transpose(0, 2, 1)).transpose(0, 2, 1)
    return _network(frequency, s, z0)


def mixed_mode(network):
    """Differential and common-mode two-ports, pair (1, 2) to pair (3, 4).

    The standard transform d = (p - n) / sqrt(2), c = (p + n) / sqrt(2) is applied directly,
    so the references are 2 z0 for the differential and z0 / 2 for the common mode.
    """
    z0 = _reference(network, 4)
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    mixed = transform @ network.s @ transform.T
    frequency = network.frequency.f
    differential = _network(frequency, mixed[:, 0:2, 0:2], 2 * z0)
    common = _network(frequency, mixed[:, 2:4, 2:4], z0 / 2)
    return differential, common


def check_forward(two_port, frequency_band, margin_db=6.0):
    """Raise unless |S21| exceeds |S12| by margin_db at every point of the band.

    The margin is there because an input crossed with an output reads |S21| close to |S12|.
    """
    _reference(two_port, 2)
    frequency = two_port.frequency.f
    low, high = _band(frequency, frequency_band)
    inside = (frequency >= low) & (frequency <= high)
    forward = np.abs(two_port.s[inside, 1, 0])
    reverse = np.abs(two_port.s[inside, 0, 1])
    margin = checks.number(margin_db, "margin_db")
    failing = forward <= reverse * 10 ** (margin / 20)
    if np.any(failing):
        where = frequency[inside][np.argmax(failing)]
        raise MeasureError(
            f"|S21| does not exceed |S12| by {margin} dB at {where:.4g} Hz: ports swapped or crossed"
        )


def _band(frequency, band):
    try:
        low, high = (checks.number(edge, "band edge") for edge in band)
    except TypeError:
        raise MeasureError("band must be (low, high)") from None
    if not low <= high:
        raise MeasureError(f"band ({low}, {high}) has its edges reversed")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"band ({low:.4g}, {high:.4g}) lies outside the sweep")
    if not np.any((frequency >= low) & (frequency <= high)):
        raise MeasureError(f"band ({low:.4g}, {high:.4g}) holds no point of the sweep")
    return low, high


def _ports_from_name(path, ports):
    match = re.search(r"\.s(\d+)p$", path.name.lower())
    if not match:
        raise MeasureError(f"{path}: a Touchstone name ends in .s{ports}p")
    if int(match.group(1)) != ports:
        raise MeasureError(f"{path}: name says {match.group(1)} ports, expected {ports}")


def write_touchstone(network, path, comments=()):
    """Write a Touchstone 1.0 file through scikit-rf, in real and imaginary parts, frequency in Hz."""
    path = Path(path)
    if not isinstance(network, skrf.Network):
        raise MeasureError("expected an skrf.Network")
    ports = network.nports
    _reference(network, ports)
    _ports_from_name(path, ports)
    if not np.all(np.isfinite(network.s)):
        raise MeasureError("S holds NaN or infinity")

    # write in Hz with the given comment lines
    copy = _network(network.frequency.f, network.s, network.z0)
    copy.comments = "\n".join(" " + line for line in comments)
    copy.write_touchstone(filename=path.name, dir=path.parent, form="ri")


def _points(path, ports):
    """Count the points of a Touchstone 1.0 file, refusing what scikit-rf would read silently.

    scikit-rf takes a missing option line as GHz, MA and 50 ohm, takes NaN as data, and reads
    some truncated files without error: a single point cut down to one pair fills the whole
    matrix with that pair, and in a two-port a cut that brings a lower number to the front of a
    point starts its noise block, which drops the points after it.
    """
    option = None
    values = 0
    for number, line in enumerate(checks.text(path).splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            raise MeasureError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        if line.startswith("#"):
            if option is not None:
                raise MeasureError(f"{path}:{number}: second option line")
            if values:
                raise MeasureError(f"{path}:{number}: option line after data")
            option = line[1:].lower().split()
            continue
        if option is None:
            raise MeasureError(f"{path}:{number}: data before the option line")
        for token in line.split():
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric value '{token}'") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: NaN or infinite value '{token}'")
            values += 1
    if option is None:
        raise MeasureError(f"{path}: no option line")
    if not values:
        raise MeasureError(f"{path}: no data")

    # check the reference
    # scikit-rf takes every number after R as one port's reference, and R with no number as 50 ohm.
    if "r" in option:
        given = option[option.index("r") + 1:]
        if len(given) != 1 or checks.number(given[0], f"{path}: reference") <= 0:
            raise MeasureError(f"{path}: the reference impedance must be one positive real value, got {given}")

    # count whole points
    width = 1 + 2 * ports ** 2
    if values % width:
        raise MeasureError(f"{path}: truncated, {values} values do not make whole points of {width}")
    return values // width


def read_touchstone(path, ports):
    """Read a Touchstone 1.0 file of S-parameters through scikit-rf and return an skrf.Network."""
    path = Path(path)
    if not isinstance(ports, int) or ports < 1:
        raise MeasureError(f"ports must be a positive integer, got {ports!r}")
    _ports_from_name(path, ports)
    points = _points(path, ports)

    # read with scikit-rf
    try:
        touchstone = skrf.io.touchstone.Touchstone(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None

    # check what scikit-rf read
    if touchstone.parameter != "s":
        raise MeasureError(f"{path}: holds {touchstone.parameter.upper()}-parameters, not S")
    resistance = touchstone.resistance
    if not np.isscalar(resistance) or np.imag(resistance) != 0 or np.real(resistance) <= 0:
        raise MeasureError(f"{path}: the reference impedance must be one positive real value, got {resistance}")
    frequency, s = touchstone.get_sparameter_arrays()
    if touchstone.rank != ports or s.shape[1:] != (ports, ports):
        raise MeasureError(f"{path}: scikit-rf read {touchstone.rank} ports, expected {ports}")
    if touchstone.noise is not None or frequency.size != points or np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError(f"{path}: frequencies not strictly increasing (truncated, misaligned or followed by noise data)")
    network = _network(frequency, s, touchstone.z0)
    if _reference(network, ports) != np.real(resistance):
        raise MeasureError(f"{path}: port impedances in the comments differ from the option line's reference")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: S holds NaN or infinity")
    network.comments = touchstone.comments
    return network
