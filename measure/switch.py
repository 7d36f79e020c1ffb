"""Voltages across an off switch of the bank"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, checks

NAMES = ("node_a", "node_b", "gate", "gate_drain", "gate_source")


@dataclass
class OffSwitch:
    opened: float
    least_node: float
    largest_gate: float


def off_switch(time, vectors, event, gate_off, window, what, until=None):
    """Least node voltage and largest gate-to-node voltage from the moment the switch opens,
    to the end of the run or to just before until.

    The switch counts as open once its gate falls under gate_off times its level at the event,
    and at least window of run must follow. Before it opens the switch is on, with its nodes near
    0 V and its gate-to-node voltage the supply less the node, which is the normal on state.
    """
    time = checks.scale(time, "time")
    missing = [name for name in NAMES if name not in vectors]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} among the switch voltages")
    values = {name: checks.matching(time, checks.vector(vectors[name], name, allow_complex=False), name)
              for name in NAMES}
    event = checks.number(event, "event")
    after = time >= event
    if np.count_nonzero(after) < 100:
        raise MeasureError(f"the run holds too few points after the {what}")

    # find the opening
    gate = values["gate"]
    level = float(np.interp(event, time, gate))
    off = np.flatnonzero(after & (gate < gate_off * level))
    if level <= 0 or off.size == 0:
        raise MeasureError(f"the switch gate never fell under {gate_off} of its {level:.3f} V after the {what}")
    opened = float(time[off[0]])
    if time[-1] - opened < window:
        raise MeasureError(f"the run ends {1e9 * (time[-1] - opened):.1f} ns after the switch opened, "
                           f"under the {1e9 * window:.0f} ns the figures need")

    # take the extremes while open
    inside = time >= opened
    if until is not None:
        until = checks.number(until, "until")
        if until - opened < window:
            raise MeasureError(f"the switch closes {1e9 * (until - opened):.1f} ns after it opened, "
                               f"under the {1e9 * window:.0f} ns the figures need")
        inside &= time < until
    least_node = min(float(np.min(values[name][inside])) for name in ("node_a", "node_b"))
    largest_gate = max(float(np.max(np.abs(values[name][inside]))) for name in ("gate_drain", "gate_source"))
    return OffSwitch(opened, least_node, largest_gate)
