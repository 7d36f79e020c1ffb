"""Standby current from the operating point and the two transients"""

from measure import MeasureError, ngspice, post

# the three readings must agree within this share of the largest, or within the resolution
# The transient's supply current wanders by a few nA at 5 ns steps, which at the cold corners is
# more than the whole standby current, so differences under 10 nA, a thousandth of the row's
# limit, are taken as agreement.
AGREEMENT = 0.10
RESOLUTION = 10e-9

# the powered-down operating point: core gates near vss, the reference on its diode
GATE_LIMIT = 0.05
REFERENCE_RANGE = (0.3, 1.0)

# the entry run must start from the on state
ON_CURRENT = 1e-3


def standby_ua(op, ramp, entry):
    """The largest of the three readings in uA, refused when they differ by more than AGREEMENT."""
    readings = {"operating point": op, "2 us after the ramp": ramp, "2 us after entry": entry}
    for name, value in readings.items():
        if not value > 0:
            raise MeasureError(f"standby current {name} is {value:.4g} A, not a current into the pin")
    largest, least = max(readings.values()), min(readings.values())
    if largest - least > max(AGREEMENT * largest, RESOLUTION):
        listed = ", ".join(f"{name} {1e6 * value:.4g} uA" for name, value in readings.items())
        raise MeasureError(f"the readings differ by more than {100 * AGREEMENT:.0f}% and {1e9 * RESOLUTION:.0f} nA ({listed}): run void")
    return 1e6 * largest


def main():
    folder = post.folder()
    ngspice.check_operating_point(folder / "run.log")
    op = ngspice.read_printed(folder / "standby_op.txt", ["standby_op", "gate", "cascode", "reference"])
    ramp = ngspice.read_printed(folder / "standby_ramp.txt", ["standby_ramp"])
    entry = ngspice.read_printed(folder / "standby_entry.txt", ["standby_entry", "on_current"])

    # refuse an operating point that is not powered down
    if abs(op["gate"]) > GATE_LIMIT or abs(op["cascode"]) > GATE_LIMIT:
        raise MeasureError(f"operating point has vg1 {op['gate']:.3f} V and vcas {op['cascode']:.3f} V, not powered down")
    if not REFERENCE_RANGE[0] < op["reference"] < REFERENCE_RANGE[1]:
        raise MeasureError(f"operating point has iref at {op['reference']:.3f} V, not on its diode")
    if entry["on_current"] < ON_CURRENT:
        raise MeasureError(f"the entry run draws {1e3 * entry['on_current']:.3f} mA before entry, not the on state")

    print(f"standby: operating point {1e6 * op['standby_op']:.4g} uA, 2 us after the ramp {1e6 * ramp['standby_ramp']:.4g} uA, "
          f"2 us after entry {1e6 * entry['standby_entry']:.4g} uA, {1e3 * entry['on_current']:.3f} mA before entry")
    print(f"standby_ua = {standby_ua(op['standby_op'], ramp['standby_ramp'], entry['standby_entry']):.5g}")


if __name__ == "__main__":
    post.run(main, "post_standby")
