"""Settling of the off-state bias, and the switch voltages under a tone"""

import numpy as np

from measure import MeasureError, ngspice, post, settling, switch

# events of the settling run, s
POWER_UP = 0.0
TO_2G4 = 400e-9
TO_5G2 = 500e-9
STOP = 900e-9

# band change of the tone run, s
TONE_CHANGE = 50e-9

# the switch counts as off once its gate is under this share of its level at the change
GATE_OFF = 0.1

# least tone run left after the switch opens, s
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

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"node_min_v = {switch_off.least_node:.4f}")
    print(f"gate_node_max_v = {switch_off.largest_gate:.4f}")


if __name__ == "__main__":
    post.run(main, "post_offbias")
