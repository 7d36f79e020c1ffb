"""S-parameter files for users"""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError, sparams

# band states of the stability bench, Q-10 inductor variant
STATES = {"2g4": "corduo_0_0.s4p", "5g2": "corduo_0_1.s4p"}
CENTRES = (2.44e9, 5.25e9)


def corner_line(network, path):
    """The line of the four-port's header that names its corner."""
    for line in network.comments.splitlines():
        if line.strip().startswith("corner "):
            return line.strip()
    raise MeasureError(f"{path}: the header names no corner")


def at(network, frequency):
    """Interpolate S at one frequency, from scikit-rf's cubic fit of the real and imaginary parts."""
    if not network.f[0] <= frequency <= network.f[-1]:
        raise MeasureError(f"{frequency:.4g} Hz lies outside the sweep")
    return network.interpolate(skrf.Frequency.from_f([frequency], unit="hz"), kind="cubic").s[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    source = arguments.run / "spec" / "stability" / arguments.corner
    arguments.out.mkdir(parents=True, exist_ok=True)

    for state, name in STATES.items():
        # copy the four-port
        four = sparams.read_touchstone(source / name, 4)
        target = arguments.out / f"corduo_{state}.s4p"
        shutil.copyfile(source / name, target)
        print(f"sparams: copied {source / name} to {target}")

        # write the differential two-port
        differential, _ = sparams.mixed_mode(four)
        path = arguments.out / f"corduo_{state}_differential.s2p"
        sparams.write_touchstone(differential, path, comments=[
            f"corduo differential two-port, {state[0]}.{state[2]} GHz state, Q-10 inductors, from {target.name}",
            corner_line(four, source / name),
            "port 1 the input pair rf_p - rf_n at the package pins, port 2 the output pair out_p - out_n, 100 ohm each",
            f"pins held: band_sel at {'vdd' if state == '5g2' else 'vss'}, enable at vdd, iref 100 uA from vdd",
            "inside the device: the mixer load of 150 fF and 2 kohm from each output to vdd, and the bond wires",
        ])
        print(f"sparams: wrote {path}")

        # read both back
        back = sparams.read_touchstone(target, 4)
        if back.s.shape != four.s.shape or not np.array_equal(back.s, four.s):
            raise MeasureError(f"{target}: differs from {source / name}")
        two = sparams.read_touchstone(path, 2)
        if not np.allclose(two.s, differential.s, rtol=1e-12, atol=1e-15):
            raise MeasureError(f"{path}: reads back other values than were written")
        # print the band centres
        # The 100 ohm output port loads the tank far more than the mixer does, so the gain of
        # the specification is the one with the output open, S21 / (1 - S22), from a 100 ohm source.
        for frequency in CENTRES:
            s = at(two, frequency)
            gain = s[1, 0] / (1 - s[1, 1])
            print(f"sparams: {path.name} at {frequency / 1e9:.2f} GHz: |Sdd21| {20 * np.log10(abs(s[1, 0])):.2f} dB, "
                  f"|Sdd11| {20 * np.log10(abs(s[0, 0])):.2f} dB, |Sdd12| {20 * np.log10(abs(s[0, 1])):.2f} dB, "
                  f"gain with the output open {20 * np.log10(abs(gain)):.2f} dB")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sparams: {error}")
