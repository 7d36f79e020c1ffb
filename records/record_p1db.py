"""Transistor P1dB record from the runs at each corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import configuration  # noqa: E402

# figures of the record, in order
FIGURES = [
    ("gain_small_{state}_db", "small-signal gain, dB"),
    ("p1db_{state}_dbm", "input P1dB, dBm"),
    ("gain_m22_{state}_db", "gain at -22 dBm, dB"),
    ("p1db_step_{state}_dbm", "first step at or over P1dB, dBm"),
    ("cascode_vds_max_p1db_{state}_v", "cascode Vds, largest at that step, V"),
    ("cascode_vds_min_p1db_{state}_v", "cascode Vds, least at that step, V"),
    ("input_vds_max_p1db_{state}_v", "input device Vds, largest at that step, V"),
    ("cascode_vds_max_m22_{state}_v", "cascode Vds, largest at -22 dBm, V"),
    ("cascode_vds_min_m22_{state}_v", "cascode Vds, least at -22 dBm, V"),
    ("input_vds_max_m22_{state}_v", "input device Vds, largest at -22 dBm, V"),
]
SWITCH_FIGURES = [
    (f"unit{unit}_gate_{side}_max_{point}_5g2_v", f"off switch of unit {unit}, gate to {side}, largest at {where}, V")
    for point, where in (("p1db", "the P1dB step"), ("m22", "-22 dBm"))
    for unit in (1, 8) for side in ("drain", "source")
]
OPERATING = ["cascode_vds_op_v", "cascode_vdsat_op_v", "input_vds_op_v", "input_vdsat_op_v"]
RECORDS = "records/corduo_records.toml"
STATES = {"2g4": "2.44 GHz in the 2.4 GHz state", "5g2": "5.25 GHz in the 5.2 GHz state"}


def read_run(folder, bench, corner):
    """Figures, exit status and CPU time of one bench's run at one corner; a missing part is an error.

    signoff sim ends its output with one line 'BENCH CORNER: name=value, name=value'.
    """
    paths = [folder / f"{bench}_{corner}.{suffix}" for suffix in ("log", "status", "time")]
    for path in paths:
        if not path.is_file():
            sys.exit(f"record_p1db: {path} is missing")
    log, status, timing = (path.read_text().strip() for path in paths)
    figures = {}
    for line in re.findall(rf"^{bench} {corner}: (.*)$", log, re.M):
        figures.update(re.findall(r"(\w+)=(\S+?)(?:,|$)", line))
    return figures, status, timing.splitlines()[-1] if timing else "no time"


def verdict(figures, state):
    """Cascode headroom when the least cascode Vds at the P1dB step reaches its saturation voltage."""
    try:
        least = float(figures[f"cascode_vds_min_p1db_{state}_v"])
        saturation = float(figures["cascode_vdsat_op_v"])
    except (KeyError, ValueError):
        return "undecided, a figure is missing"
    mechanism = "cascode headroom" if least <= saturation else "gm compression"
    return f"{mechanism}: least cascode Vds {least:.3f} V against {saturation:.3f} V of saturation at the operating point"


def write_curves(folder, corner):
    """Gain against input power at 2.44 GHz of the transistors and the model, two columns each."""
    post = folder / f"p1db_{corner}" / "spec" / "p1db" / corner / "post.log"
    model = folder / f"model_{corner}" / "spec" / "model" / corner / "compression.txt"
    for path in (post, model):
        if not path.is_file():
            sys.exit(f"record_p1db: {path} is missing")
    rows = []
    in_state = False
    for line in post.read_text().splitlines():
        if line.startswith("p1db: 2g4 state"):
            in_state = True
        elif line.startswith("p1db: 5g2 state"):
            in_state = False
        elif in_state:
            words = line.split()
            try:
                rows.append((float(words[1]), float(words[2])))
            except (IndexError, ValueError):
                continue
    if len(rows) < 5:
        sys.exit(f"record_p1db: {post} holds {len(rows)} steps of the 2.4 GHz state")
    header = f"# input power (dBm) and gain (dB) at 2.44 GHz, 2.4 GHz state, {corner}, written by records/record_p1db.py\n"
    (folder / "compression_transistors.txt").write_text(
        f"# transistors, {configuration.view(RECORDS)} (capacitance only)\n" + header + "".join(f"{power:.2f} {gain:.4f}\n" for power, gain in rows))
    model_rows = [line for line in model.read_text().splitlines() if line.strip() and not line.startswith("#")]
    (folder / "compression_model.txt").write_text("# model\n" + header + "\n".join(model_rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    runs, lines = {}, [f"corduo transistor P1dB record, {configuration.view(RECORDS)} (capacitance only), "
                        "other blocks schematic", ""]
    for corner in arguments.corners:
        figures, statuses = {}, []
        for bench, view, config in (("p1db", "", "records/corduo_records.toml"),
                                    ("operating_point", " --schematic", "records/corduo_records.toml"),
                                    ("model", "", "signoff/corduo.toml")):
            found, status, timing = read_run(arguments.folder, bench, corner)
            if bench == "model":
                # signoff sim cuts its summary line short, so read the bench's own output
                output = arguments.folder / f"model_{corner}" / "spec" / "model" / corner / "command.log"
                found = {f"model_{name}": value for name, value in
                         re.findall(r"^(\w+) = (\S+)$", output.read_text(), re.M)} if output.is_file() else {}
            figures.update(found)
            statuses.append(status)
            lines.append(f"{corner}: signoff sim {config} {bench} --corner {corner} --samples 0{view}, "
                         f"exit status {status}, {timing}")
        runs[corner] = (figures, statuses)
    lines.append("")

    # tabulate each state
    missing = []
    for state, title in STATES.items():
        lines.append(title)
        rows = [(name.format(state=state), label) for name, label in FIGURES]
        if state == "2g4":
            rows.insert(2, ("model_p1db_dbm", "input P1dB of the model at this corner, dBm"))
        if state == "5g2":
            rows += SWITCH_FIGURES
        width = max(len(label) for _, label in rows)
        lines.append(f"  {'':{width}}" + "".join(f"  {corner:>10}" for corner in arguments.corners))
        for name, label in rows:
            cells = []
            for corner in arguments.corners:
                value = runs[corner][0].get(name)
                if value is None:
                    missing.append(f"{name} at {corner}")
                    value = "missing"
                cells.append(f"  {value:>10}")
            lines.append(f"  {label:{width}}" + "".join(cells))
        for corner in arguments.corners:
            lines.append(f"  {corner}: {verdict(runs[corner][0], state)}")
        lines.append("")

    # saturation voltages at the operating point
    lines.append("Operating point, 2.4 GHz state, schematic")
    for name in OPERATING:
        cells = "".join(f"  {runs[corner][0].get(name, 'missing'):>10}" for corner in arguments.corners)
        lines.append(f"  {name:20}{cells}")
        missing += [f"{name} at {corner}" for corner in arguments.corners if name not in runs[corner][0]]
    lines.append("")

    # curves of the first corner for the datasheet
    write_curves(arguments.folder, arguments.corners[0])

    record = arguments.folder / "p1db.txt"
    record.write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"record_p1db: wrote {record}")
    failed = [corner for corner in arguments.corners if any(status != "0" for status in runs[corner][1])]
    if failed or missing:
        sys.exit(f"record_p1db: runs failed at {', '.join(failed) or 'no corner'}; "
                 f"{len(missing)} figures missing{': ' + ', '.join(missing[:4]) if missing else ''}")


if __name__ == "__main__":
    main()
