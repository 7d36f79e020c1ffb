"""Wake-up time into the 2.4 GHz state with the reference stopped in power-down"""

from measure import MeasureError, ngspice, post, tones

TONES = [2.44e9, 5.25e9]
SELECTED = 0

# events of the deck, s: enable and the reference rise at ENABLE
ENABLE = 10e-9
STOP = 230e-9

# the powered-down operating point with the reference stopped: core gates and the reference node
# near vss, and the driver holding the switches on with sw_bias at vss
GATE_LIMIT = 0.05
REFERENCE_LIMIT = 0.3
SWITCH_GATE_SHARE = 0.9


def check_powered_down(folder):
    """Refuse a run whose operating point failed or is not powered down with the reference stopped;
    return the supply current there in A."""
    # refuse a failed operating point
    ngspice.check_operating_point(folder / "run.log")

    # refuse an operating point that is not powered down
    op = ngspice.read_printed(folder / "wake_op.txt", ["supply", "supply_current", "vg1", "vcas", "reference",
                                                       "switch_gate", "switch_bias"])
    if abs(op["vg1"]) > GATE_LIMIT or abs(op["vcas"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has vg1 {op['vg1']:.3f} V and vcas {op['vcas']:.3f} V, not powered down")
    if abs(op["reference"]) > REFERENCE_LIMIT:
        raise MeasureError(f"operating point has iref at {op['reference']:.3f} V, so the reference is not stopped")
    if op["switch_gate"] < SWITCH_GATE_SHARE * op["supply"] or abs(op["switch_bias"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has sw_gate {op['switch_gate']:.3f} V and sw_bias {op['switch_bias']:.3f} V "
                           f"on a {op['supply']:.3f} V supply, not the powered-down driver")
    print(f"wake_reference: powered down with the reference stopped, vg1 {op['vg1']:.4f} V, vcas {op['vcas']:.4f} V, "
          f"iref {op['reference']:.4f} V, sw_gate {op['switch_gate']:.3f} V, sw_bias {op['switch_bias']:.4f} V, "
          f"supply current {op['supply_current'] * 1e6:.4g} uA")
    return op["supply_current"]


def main():
    folder = post.folder()
    current = check_powered_down(folder)

    # read the tones
    time, vectors = ngspice.read_table(folder / "tones.txt", ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]

    # settled gain and settling from enable, with the void rule on the residual
    result = tones.band_settling(time, emf, output, TONES, SELECTED, ENABLE, STOP)
    chosen, other = result.gains[SELECTED], result.gains[1 - SELECTED]
    print(f"wake_reference: woke into the 2.4 GHz state: selected gain {chosen:.2f} dB, other band {other:.2f} dB, "
          f"residual {result.residual_margin:.1f} dB under the smaller tone")
    if not chosen > other:
        raise MeasureError(f"the 2.4 GHz gain {chosen:.2f} dB is not above the other band's {other:.2f} dB, "
                           f"so the run did not wake into the 2.4 GHz state")
    if not result.settled:
        print(f"wake_reference: {result.reason}, so the figure is the run's length after enable, a lower bound")
    print(f"wake_ns = {result.seconds * 1e9:.2f}")
    print(f"standby_ua = {current * 1e6:.5f}")


if __name__ == "__main__":
    post.run(main, "post_wake_reference")
