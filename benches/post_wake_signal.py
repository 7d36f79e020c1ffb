"""Voltages across the off switch through a wake-up and a power-down under a tone, and across the
open trap through a wake-up into the 2.4 GHz state under a tone"""

import numpy as np

from measure import MeasureError, ngspice, post, switch
from post_wake import GATE_LIMIT, SWITCH_GATE_SHARE, check_powered_down

# events of the run, s
ENABLE = 10e-9
DISABLE = 160e-9
STOP = 170e-9

# the switch counts as off once its gate is under this share of its level at enable
GATE_OFF = 0.1

# least time that the switch is open before power-down is entered again, s
OPEN_WINDOW = 50e-9

# events of the trap run, s
TRAP_ENABLE = 5e-9
TRAP_STOP = 170e-9


def check_trap_powered_down(folder):
    """Refuse a trap run whose operating point is not powered down with the trap closed."""
    op = ngspice.read_printed(folder / "trap_op.txt", ["supply", "vg1", "vcas", "trap_gate", "trap_bias"])
    if abs(op["vg1"]) > GATE_LIMIT or abs(op["vcas"]) > GATE_LIMIT:
        raise MeasureError(f"the trap run's operating point has vg1 {op['vg1']:.3f} V and vcas {op['vcas']:.3f} V, "
                           f"not powered down")
    if op["trap_gate"] < SWITCH_GATE_SHARE * op["supply"] or abs(op["trap_bias"]) > GATE_LIMIT:
        raise MeasureError(f"the trap run's operating point has trap_gate {op['trap_gate']:.3f} V and trap_bias "
                           f"{op['trap_bias']:.3f} V on a {op['supply']:.3f} V supply, not the closed trap")
    print(f"wake_signal: trap run from a powered-down operating point, trap_gate {op['trap_gate']:.3f} V, "
          f"trap_bias {op['trap_bias']:.4f} V")


def open_trap(folder):
    """Least node and largest gate-to-node voltage of the trap from its opening after the wake-up on."""
    check_trap_powered_down(folder)
    names = ["node_a", "node_b", "gate", "gate_drain", "gate_source", "output"]
    time, vectors = ngspice.read_table(folder / "trap.txt", names)
    if time[-1] < TRAP_STOP * (1 - 1e-6):
        raise MeasureError(f"the trap run ends at {time[-1]:.4g} s, before {TRAP_STOP:.4g} s")

    # take the open trap's extremes
    # Before it opens the trap switch is on, with its nodes charging from vss, which the figures leave out.
    trap_open = switch.off_switch(time, vectors, TRAP_ENABLE, GATE_OFF, OPEN_WINDOW, "wake-up into 2.4 GHz")
    swing = float(np.max(np.abs(vectors["output"][time >= trap_open.opened])))
    print(f"wake_signal: the trap opened {1e9 * (trap_open.opened - TRAP_ENABLE):.1f} ns after enable rising, "
          f"largest differential output {swing:.3f} V under the 2.44 GHz tone with the trap open")
    return trap_open


def main():
    folder = post.folder()
    check_powered_down(folder, "wake_signal")

    # read the switch voltages
    names = ["node_a", "node_b", "gate", "gate_drain", "gate_source", "output"]
    time, vectors = ngspice.read_table(folder / "tone.txt", names)
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {STOP:.4g} s")

    # refuse a run that did not enter power-down again, and find where the switch closed
    gate = vectors["gate"]
    level = float(np.interp(ENABLE, time, gate))
    closing = np.flatnonzero((time >= DISABLE) & (gate > (1 - GATE_OFF) * level))
    if closing.size == 0:
        raise MeasureError(f"the switch gate never rose over {1 - GATE_OFF:.1f} of its {level:.3f} V after "
                           f"power-down, so the run did not enter power-down again")
    closed = float(time[closing[0]])

    # extremes from the opening to the closing, its edge included
    # Once closed the switch is on, with its gate at the supply and its nodes discharging to vss,
    # which is the normal on state and not the off switch that the rows judge.
    switch_off = switch.off_switch(time, vectors, ENABLE, GATE_OFF, OPEN_WINDOW, "enable rising", until=closed)
    print(f"wake_signal: the switch opened {1e9 * (switch_off.opened - ENABLE):.1f} ns after enable rising "
          f"and closed {1e9 * (closed - DISABLE):.1f} ns after power-down")
    if DISABLE - switch_off.opened < OPEN_WINDOW:
        raise MeasureError(f"the switch opened {1e9 * (DISABLE - switch_off.opened):.1f} ns before power-down, "
                           f"under the {1e9 * OPEN_WINDOW:.0f} ns the figures need")

    # report each span, so that the worst is placed
    # Before the opening and after the closing the switch is on, and the figures leave it out.
    spans = {"powered down before enable": time < ENABLE,
             "on before opening": (time >= ENABLE) & (time < switch_off.opened),
             "open": (time >= switch_off.opened) & (time < closed),
             "on after power-down": time >= closed}
    for span, inside in spans.items():
        if not np.any(inside):
            continue
        least = min(float(np.min(vectors[name][inside])) for name in ("node_a", "node_b"))
        largest = max(float(np.max(np.abs(vectors[name][inside]))) for name in ("gate_drain", "gate_source"))
        swing = float(np.max(np.abs(vectors["output"][inside])))
        print(f"wake_signal: {span}: least node {least:.5f} V, largest gate to node {largest:.4f} V, "
              f"largest differential output {swing:.3f} V")

    # the open trap through a wake-up into the 2.4 GHz state
    trap_open = open_trap(folder)
    print(f"node_min_v = {switch_off.least_node:.4f}")
    print(f"gate_node_max_v = {switch_off.largest_gate:.4f}")
    print(f"trap_node_min_v = {trap_open.least_node:.4f}")
    print(f"trap_gate_node_max_v = {trap_open.largest_gate:.4f}")


if __name__ == "__main__":
    post.run(main, "post_wake_signal")
