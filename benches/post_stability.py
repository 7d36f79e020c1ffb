"""Mixed-mode K and delta from four-port AC, and ring-down after kicks"""

import os

import numpy as np

from measure import ngspice, post, ringdown, sparams, stability

PORT_NODES = ["v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)"]
PORT_SOURCES = ["i(Vsource_p)", "i(Vsource_n)", "i(Vport_p)", "i(Vport_n)"]
VARIANTS = {"0": "Q-10 inductors", "1": "low-loss inductors"}
STATES = {"0": "2.4 GHz state", "1": "5.2 GHz state"}

# kick times and the mode that each kick drives
KICKS = {"differential": 20e-9, "common": 60e-9, "supply": 100e-9}


def two_ports(folder, variant, state):
    """The differential and common-mode two-ports of one case."""
    voltages, currents, scale = [], [], None
    for port in range(1, 5):
        scale, vectors = ngspice.read_table(folder / f"ports_{variant}_{state}_{port}.txt", PORT_NODES + PORT_SOURCES)
        voltages.append([vectors[name] for name in PORT_NODES])
        # a source's current runs from its + node through it, so the port takes the opposite
        currents.append([-vectors[name] for name in PORT_SOURCES])
    network = sparams.four_port(scale, np.array(voltages), np.array(currents), z0=50)
    sparams.write_touchstone(network, folder / f"corduo_{variant}_{state}.s4p", comments=[
        f"corduo single-ended four-port, {STATES[state]}, {VARIANTS[variant]}",
        f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}: {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
        "ports 1 rf_p and 2 rf_n at the package pins, 3 out_p and 4 out_n at the tank nodes, 50 ohm each",
        f"pins held: band_sel at {'vdd' if state == '1' else 'vss'}, enable at vdd, iref 100 uA from vdd",
        "inside the device: the mixer load of 150 fF and 2 kohm from each output to vdd, and the bond wires",
    ])
    return scale, sparams.mixed_mode(network)


def modes(vectors):
    """The responses that every kick is judged on."""
    return {
        "differential": vectors["v(out_p)"] - vectors["v(out_n)"],
        "common": (vectors["v(out_p)"] + vectors["v(out_n)"]) / 2,
        "supply": vectors["v(xdut.vdd_chip)"],
        "vcas": vectors["v(xdut.vcas)"],
        "vg1": vectors["v(xdut.vg1)"],
    }


def main():
    folder = post.folder()
    least_k, largest_delta = np.inf, 0.0

    # K and delta of both modes, every case
    for variant, variant_name in VARIANTS.items():
        for state, state_name in STATES.items():
            scale, (differential, common) = two_ports(folder, variant, state)
            sparams.check_forward(differential, (2.40e9, 5.35e9))
            for mode, network in (("differential", differential), ("common", common)):
                k = stability.rollett_k(network.s)
                delta = stability.delta(network.s)
                worst = int(np.argmin(k))
                print(f"stability: {variant_name}, {state_name}, {mode}: least K {k[worst]:.3f} at {scale[worst] / 1e9:.2f} GHz, "
                      f"largest delta {np.max(delta):.3f}")
                least_k = min(least_k, float(np.min(k)))
                largest_delta = max(largest_delta, float(np.max(delta)))

    # ring-down of every kick, every mode
    # A response that is still growing, or that was not quiet before its kick, voids the
    # ring-down figure and is counted, because a first-to-last drop alone can pass it. Any other
    # failure, such as a run too short for its windows, voids the whole run.
    least_drop = np.inf
    unsettled = 0
    for state, state_name in STATES.items():
        time, vectors = ngspice.read_table(folder / f"ringdown_{state}.txt",
                                           ["v(out_p)", "v(out_n)", "v(xdut.vdd_chip)", "v(xdut.vcas)", "v(xdut.vg1)"])
        responses = modes(vectors)
        for kick, start in KICKS.items():
            for mode, signal in responses.items():
                try:
                    peaks = ringdown.check_response(time, signal, start, kicked=(mode == kick))
                except ringdown.NotSettled as error:
                    print(f"ringdown: {state_name}, {kick} kick, {mode} response: {error}")
                    unsettled += 1
                    continue
                if mode == kick:
                    drop = ringdown.ringdown_db(peaks, ringdown.settling_floor(peaks))
                    print(f"ringdown: {state_name}, {kick} kick: peaks " + ", ".join(f"{peak * 1e3:.4g}" for peak in peaks)
                          + f" mV, drop {drop:.1f} dB")
                    least_drop = min(least_drop, drop)

    print(f"k_min = {least_k:.4f}")
    print(f"delta_max = {largest_delta:.4f}")
    print(f"unsettled_responses = {unsettled}")
    if unsettled == 0:
        print(f"ringdown_db = {least_drop:.2f}")


if __name__ == "__main__":
    post.run(main, "post_stability")
