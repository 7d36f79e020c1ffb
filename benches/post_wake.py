"""Wake-up time of the selected band from the two-tone transient"""

import sys

from measure import MeasureError, ngspice, post, tones

TONES = [2.44e9, 5.25e9]

# events of both wake-up decks, s
ENABLE = 10e-9
STOP = 230e-9

# each deck's band: name and selected tone
BANDS = {"24": ("2.4 GHz", 0), "52": ("5.2 GHz", 1)}

# the powered-down operating point: core gates near vss, the reference on its diode, and the
# driver holding the switches on with sw_bias at vss
GATE_LIMIT = 0.05
REFERENCE_RANGE = (0.3, 1.0)
SWITCH_GATE_SHARE = 0.9

def check_powered_down(folder, name):
    """Refuse a run whose operating point failed or is not the powered-down state."""
    # refuse a failed operating point
    ngspice.check_operating_point(folder / "run.log")

    # refuse an operating point that is not powered down
    op = ngspice.read_printed(folder / "wake_op.txt",
                              ["supply", "vg1", "vcas", "reference", "switch_gate", "switch_bias"])
    if abs(op["vg1"]) > GATE_LIMIT or abs(op["vcas"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has vg1 {op['vg1']:.3f} V and vcas {op['vcas']:.3f} V, not powered down")
    if not REFERENCE_RANGE[0] < op["reference"] < REFERENCE_RANGE[1]:
        raise MeasureError(f"operating point has iref at {op['reference']:.3f} V, not on its diode")
    if op["switch_gate"] < SWITCH_GATE_SHARE * op["supply"] or abs(op["switch_bias"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has sw_gate {op['switch_gate']:.3f} V and sw_bias {op['switch_bias']:.3f} V "
                           f"on a {op['supply']:.3f} V supply, not the powered-down driver")
    print(f"{name}: powered-down operating point, vg1 {op['vg1']:.4f} V, vcas {op['vcas']:.4f} V, "
          f"iref {op['reference']:.3f} V, sw_gate {op['switch_gate']:.3f} V, sw_bias {op['switch_bias']:.4f} V")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BANDS:
        raise MeasureError(f"give the band as one argument, {' or '.join(BANDS)}")
    band, selected = BANDS[sys.argv[1]]
    name = f"wake{sys.argv[1]}"
    folder = post.folder()
    check_powered_down(folder, name)

    # read the tones
    time, vectors = ngspice.read_table(folder / "tones.txt", ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)"])
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]

    # settled gain and settling from enable, with the void rule on the residual
    result = tones.band_settling(time, emf, output, TONES, selected, ENABLE, STOP)
    chosen, other = result.gains[selected], result.gains[1 - selected]
    print(f"{name}: woke into the {band} state: selected gain {chosen:.2f} dB, other band {other:.2f} dB, "
          f"residual {result.residual_margin:.1f} dB under the smaller tone")
    if not chosen > other:
        raise MeasureError(f"the {band} gain {chosen:.2f} dB is not above the other band's {other:.2f} dB, "
                           f"so the run did not wake into the {band} state")
    if not result.settled:
        print(f"{name}: {result.reason}, so the figure is the run's length after enable, a lower bound")
    wake = result.seconds * 1e9
    print(f"wake_ns = {wake:.2f}")


if __name__ == "__main__":
    post.run(main, "post_wake")
