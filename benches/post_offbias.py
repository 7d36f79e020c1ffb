"""Settling of the off-state bias, and the switch and trap voltages under a tone"""

import numpy as np

from measure import MeasureError, ngspice, post, settling, switch

# events of the settling run, s
POWER_UP = 0.0
TO_2G4 = 400e-9
TO_5G2 = 500e-9
STOP = 900e-9

# band change of the tone run, s
TONE_CHANGE = 50e-9

# band change of the trap run, into 2.4 GHz, and its end, s
TRAP_CHANGE = 5e-9
TRAP_STOP = 170e-9

# the switch counts as off once its gate is under this share of its level at the change
GATE_OFF = 0.1

# least tone run left after the switch or the trap opens, s
OPEN_WINDOW = 50e-9

# settled within 5% of the final value
TOLERANCE = 0.05


def settle_ns(time, values, start, stop, final, name):
    """Settling time in ns, stated as a lower bound when the window ends first."""
    inside = time <= stop
    seconds, settled = settling.settling_time(time[inside], values[inside], start, final, TOLERANCE * abs(final))
    if not settled:
        print(f"offbias: {name} still outside 5% of {final:.3f} V at the end of its window, so the figure is a lower bound")
    return seconds * 1e9


def main():
    folder = post.folder()
    ngspice.check_operating_point(folder / "run.log")
    names = ["mid", "node_a", "node_b", "node_far", "mid_final", "node_final"]
    time, vectors = ngspice.read_table(folder / "settle.txt", names)
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"settling run ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    mid_final = float(vectors["mid_final"][0])
    node_final = float(vectors["node_final"][0])
    if not 0.3 < mid_final / node_final < 3 or mid_final <= 0:
        raise MeasureError(f"settled values mid {mid_final:.3f} V and node {node_final:.3f} V are not a 5.2 GHz state")

    # power-up in the 5.2 GHz state, and the change back into it
    figures = {}
    for event, (start, stop) in {"powerup": (POWER_UP, TO_2G4), "to52": (TO_5G2, STOP)}.items():
        figures[f"mid_settle_{event}_ns"] = settle_ns(time, vectors["mid"], start, stop, mid_final, f"mid after {event}")
        nodes = [settle_ns(time, vectors[name], start, stop, node_final, f"{name} after {event}")
                 for name in ("node_a", "node_b", "node_far")]
        figures[f"node_settle_{event}_ns"] = max(nodes)

    # switch voltages under the tone, from the band change on
    names = ["node_a", "node_b", "gate", "gate_drain", "gate_source", "output"]
    time, vectors = ngspice.read_table(folder / "tone.txt", names)
    switch_off = switch.off_switch(time, vectors, TONE_CHANGE, GATE_OFF, OPEN_WINDOW, "band change")
    print(f"offbias: the switch opened {1e9 * (switch_off.opened - TONE_CHANGE):.1f} ns after the band change")
    swing = float(np.max(np.abs(vectors["output"][time >= TONE_CHANGE])))
    print(f"offbias: largest differential output {swing:.3f} V under the tone")

    # trap voltages under the 2.44 GHz tone, from the change into 2.4 GHz on
    # The trap switch is on until it opens, with its nodes charging from vss, which the figures leave out.
    time, vectors = ngspice.read_table(folder / "trap.txt", names)
    if time[-1] < TRAP_STOP * (1 - 1e-6):
        raise MeasureError(f"the trap run ends at {time[-1]:.4g} s, before {TRAP_STOP:.4g} s")
    trap_open = switch.off_switch(time, vectors, TRAP_CHANGE, GATE_OFF, OPEN_WINDOW, "change into 2.4 GHz")
    print(f"offbias: the trap opened {1e9 * (trap_open.opened - TRAP_CHANGE):.1f} ns after the change into 2.4 GHz")
    swing = float(np.max(np.abs(vectors["output"][time >= trap_open.opened])))
    print(f"offbias: largest differential output {swing:.3f} V under the 2.44 GHz tone with the trap open")

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"node_min_v = {switch_off.least_node:.4f}")
    print(f"gate_node_max_v = {switch_off.largest_gate:.4f}")
    print(f"trap_node_min_v = {trap_open.least_node:.4f}")
    print(f"trap_gate_node_max_v = {trap_open.largest_gate:.4f}")


if __name__ == "__main__":
    post.run(main, "post_offbias")
