"""S-parameter files for users"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, provenance, sparams  # noqa: E402

# band states of the S-parameter bench, Q-10 inductor variant
BENCH = "sparams"
STATES = {"2g4": "corduo_0_0.s4p", "5g2": "corduo_0_1.s4p"}
CENTRES = (2.44e9, 5.25e9)
CONFIGURATION = ROOT / "records" / "corduo_records.toml"
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}


def say(text):
    print(f"sparams: {text}", flush=True)


def corner_line(network, path):
    """The line of the four-port's header that names its corner."""
    for line in network.comments.splitlines():
        if line.strip().startswith("corner "):
            return line.strip()
    raise MeasureError(f"{path}: the header names no corner")


def conditions(run, corner):
    """Device corners, supply and temperature that the deck ran at, from signoff's run.sp."""
    path = run / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    libraries = dict(re.findall(r"^\.lib\s+\S*/corner(\w+)\.lib\s+(\w+)", text, re.M))
    temperatures = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    supplies = re.findall(r"^\.param\s+vdd=(\S+)", text, re.M)
    missing = [name for name in ("MOSlv", "RES", "CAP") if name not in libraries]
    if missing or not temperatures or not supplies:
        raise MeasureError(f"{path}: names no {', '.join(missing + ['temperature'] * (not temperatures) + ['supply'] * (not supplies))}")
    # The last .param of the deck wins.
    supply, temperature = float(supplies[-1]), float(temperatures[-1])
    text = (f"corner {corner}: MOS {libraries['MOSlv']}, resistors {libraries['RES']}, capacitors {libraries['CAP']}, "
            f"{supply:g} V, {temperature:g} C")
    return text, supply, temperature


def view(run, configuration):
    """The view simulated: the extracted cells that the run's netlist names, with the configuration's parasitics."""
    path = run / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    extracted = re.findall(r"^\*\s*(\w+), extracted by (\w+)", text, re.M)
    others = [name for name in re.findall(r"^\*\s*(\w+)\s*$", text, re.M)]
    with configuration.open("rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle).get("cell", [])}
    parts = []
    for cell, tool in extracted:
        kind = cells.get(cell, {}).get("parasitics")
        if kind not in PARASITICS:
            raise MeasureError(f"{configuration}: no known parasitics for the extracted {cell} ({kind!r})")
        parts.append(f"{cell} extracted by {tool}, {PARASITICS[kind]}")
    if not parts:
        raise MeasureError(f"{path}: no extracted cell, but the S-parameter files are of the drawn core")
    return f"view: {'; '.join(parts)}; {', '.join(others)} as schematics, inductors the Q-10 models"


def commit_of(given):
    """The commit named by the option, or the project's HEAD, marked when tracked files have changed."""
    return f"commit {given or provenance.described(ROOT)}"


def with_header(source, target, lines):
    """Copy a Touchstone file, its data to the digit, with lines added to its header after the corner line."""
    text = source.read_text().splitlines()
    out, added = [], False
    for line in text:
        out.append(line)
        if not added and line.startswith("!") and line[1:].strip().startswith("corner "):
            out[-1] = f"! {lines[0]}"
            out += [f"! {line}" for line in lines[1:]]
            added = True
    if not added:
        raise MeasureError(f"{source}: the header names no corner")
    target.write_text("\n".join(out) + "\n")


def data_lines(path):
    """The lines of a Touchstone file after its option line."""
    lines = path.read_text().splitlines()
    option = next(index for index, line in enumerate(lines) if line.startswith("#"))
    return lines[option:]


def at(network, frequency):
    """Interpolate S at one frequency, from scikit-rf's cubic fit of the real and imaginary parts."""
    if not network.f[0] <= frequency <= network.f[-1]:
        raise MeasureError(f"{frequency:.4g} Hz lies outside the sweep")
    return network.interpolate(skrf.Frequency.from_f([frequency], unit="hz"), kind="cubic").s[0]


def write_corner(run, corner, out, run_line, configuration):
    """Both states' four-ports and differential two-ports of one corner."""
    source = run / "spec" / BENCH / corner
    corner_text, supply, temperature = conditions(source, corner)
    view_text = view(source, configuration)
    for state, name in STATES.items():
        # copy the four-port with the corner, view and run in its header
        four = sparams.read_touchstone(source / name, 4)
        written = corner_line(four, source / name)
        match = re.fullmatch(r"corner (\w+): (\S+) V, (\S+) C", written)
        if not match or match.group(1) != corner or float(match.group(2)) != supply or float(match.group(3)) != temperature:
            raise MeasureError(f"{source / name}: the header gives '{written}', not {corner_text}")
        target = out / f"corduo_{state}_{corner}.s4p"
        with_header(source / name, target, [corner_text, view_text, run_line])
        say(f"wrote {target} from {source / name}")

        # write the differential two-port
        differential, _ = sparams.mixed_mode(four)
        path = out / f"corduo_{state}_{corner}_differential.s2p"
        sparams.write_touchstone(differential, path, comments=[
            f"corduo differential two-port, {state[0]}.{state[2]} GHz state, Q-10 inductors, from {target.name}",
            corner_text, view_text, run_line,
            "port 1 the input pair rf_p - rf_n at the package pins, port 2 the output pair out_p - out_n, 100 ohm each",
            f"pins held: band_sel at {'vdd' if state == '5g2' else 'vss'}, enable at vdd, iref 100 uA from vdd",
            "inside the device: the mixer load of 150 fF and 2 kohm from each output to vdd, and the bond wires",
        ])
        say(f"wrote {path}")

        # read both back
        back = sparams.read_touchstone(target, 4)
        if back.s.shape != four.s.shape or not np.array_equal(back.s, four.s) or not np.array_equal(back.f, four.f):
            raise MeasureError(f"{target}: differs from {source / name}")
        if data_lines(target) != data_lines(source / name):
            raise MeasureError(f"{target}: its data lines differ from {source / name}")
        if corner_text not in back.comments or view_text not in back.comments or run_line not in back.comments:
            raise MeasureError(f"{target}: its header lost the corner, view or run")
        two = sparams.read_touchstone(path, 2)
        if not np.allclose(two.s, differential.s, rtol=1e-12, atol=1e-15):
            raise MeasureError(f"{path}: reads back other values than were written")
        # print the band centres
        # The 100 ohm output port loads the tank far more than the mixer does, so the gain of
        # the specification is the one with the output open, S21 / (1 - S22), from a 100 ohm source.
        for frequency in CENTRES:
            s = at(two, frequency)
            gain = s[1, 0] / (1 - s[1, 1])
            say(f"{path.name} at {frequency / 1e9:.2f} GHz: |Sdd21| {20 * np.log10(abs(s[1, 0])):.2f} dB, "
                f"|Sdd11| {20 * np.log10(abs(s[0, 0])):.2f} dB, |Sdd12| {20 * np.log10(abs(s[0, 1])):.2f} dB, "
                f"gain with the output open {20 * np.log10(abs(gain)):.2f} dB")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim of the sparams bench")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", required=True, help="the command that made the run, for the files' headers")
    parser.add_argument("--commit", help="the commit of the run; default the project's HEAD")
    parser.add_argument("--configuration", type=Path, default=CONFIGURATION)
    options = parser.parse_args(arguments)

    run_line = f"run: {options.command}, at {commit_of(options.commit)}"
    options.out.mkdir(parents=True, exist_ok=True)
    for corner in options.corners.split(","):
        say(f"corner {corner}")
        write_corner(options.run, corner, options.out, run_line, options.configuration)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sparams: {error}")
