#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, gain  # noqa: E402
from measure import configuration, ngspice, noise, provenance  # noqa: E402
from post_noise import read_run as read_noise_run  # noqa: E402

# band edges, the other band's centre, and the rows of each state
STATES = {
    "24": {"name": "2.4 GHz state", "band": (2.40e9, 2.48e9), "other": 5.25e9,
           "ac": "ac24", "noise": "noise24", "gain": "gain_2g4", "nf": "nf_2g4", "s11": "s11_2g4"},
    "52": {"name": "5.2 GHz state", "band": (5.15e9, 5.35e9), "other": 2.44e9,
           "ac": "ac52", "noise": "noise52", "gain": "gain_5g2", "nf": "nf_5g2", "s11": "s11_5g2"},
}
COLOURS = {"24": "tab:blue", "52": "tab:orange"}
AC_NAMES = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "v(emf_p)", "v(emf_n)"]

# signoff writes figures to six digits, the posts to four decimals
AGREEMENT_DB = 0.005

# record files that the model's make targets write
RECORDS = Path("build/records")


class DatasheetError(Exception):
    """A run folder or record that the datasheet cannot use."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    """A path relative to the working folder where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def load_limits(path):
    """Corner names and each row's limits from the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no limits file")
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    corners = [corner["name"] for corner in document.get("corner", [])]
    rows = {row["name"]: row for row in document.get("spec", [])}
    if not corners:
        raise DatasheetError(f"{path}: names no corner")
    for state in STATES.values():
        for key in ("gain", "nf", "s11"):
            if state[key] not in rows:
                raise DatasheetError(f"{path}: no row {state[key]}")
    return corners, rows


def read_values(folder):
    """Each figure of values.csv by (row, where)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row,where,value,...")
        for number, record in enumerate(reader, 2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: unreadable value {record.get('value')!r}") from None
    return values


def run_view(run):
    """The view of the run, from the cells that it simulated."""
    path = run / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    extracted = re.findall(r"^\*\s*(\w+), extracted by (\w+)", path.read_text(), re.M)
    if not extracted:
        return "schematic"
    tools = {}
    for cell, tool in extracted:
        tools.setdefault(tool, []).append(cell)
    drawn = " and ".join(f"{configuration.words(cells)} extracted by {tool}" for tool, cells in tools.items())
    return f"{drawn}, other blocks schematic"


def run_conditions(run, corner):
    """Process, supply and temperature from the deck's first line."""
    path = run / "run.sp"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    first = path.read_text().splitlines()[:1]
    match = re.match(r"\*\s*run at (\w+), ([-0-9.]+ V), ([-0-9.]+ C)", first[0] if first else "")
    if not match:
        raise DatasheetError(f"{path}: first line does not give the corner's conditions")
    process, supply, temperature = match.groups()
    if corner == process:
        return f"{corner} ({supply}, {temperature})"
    return f"{corner} ({process}, {supply}, {temperature})"


def run_commit(folder, given=None):
    """The commit that made a run: the one given, or HEAD of the git repository that holds the folder."""
    if given:
        return given
    try:
        return provenance.described(folder)
    except MeasureError as error:
        raise DatasheetError(f"{error}, and --commit names no commit") from None


def run_command(folder, given=None):
    """The command that made a run: the one given, or signoff run of the configuration that report.json names."""
    if given:
        return given
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{folder}: no report.json tells which signoff run made it; give --command")
    try:
        name = json.loads(path.read_text())["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise DatasheetError(f"{path}: names no configuration")
    return f"signoff run signoff/{name}.toml"


def find_runs(folders, corners, benches, commit=None, command=None):
    """Each (bench, corner) run in the folders, with the folder's figures and the commit and command that made it."""
    runs = {}
    for folder in folders:
        folder = Path(folder)
        if not (folder / "spec").is_dir():
            raise DatasheetError(f"{folder}: not a signoff run folder (no spec/)")
        values = read_values(folder)
        origin = f"{run_command(folder, command)} at commit {run_commit(folder, commit)}"
        say(f"reading {shown(folder)}, made by {origin}")
        for bench in benches:
            bench_folder = folder / "spec" / bench
            if not bench_folder.is_dir():
                continue
            samples = [item.name for item in bench_folder.iterdir() if "_sample_" in item.name]
            if samples:
                say(f"  {bench}: leaving out {len(samples)} mismatch sample runs")
            for corner in corners:
                run = bench_folder / corner
                if not run.is_dir():
                    continue
                if (bench, corner) in runs:
                    raise DatasheetError(f"{bench} at {corner} is in both {shown(runs[bench, corner]['folder'])} "
                                         f"and {shown(folder)}")
                runs[bench, corner] = {"folder": folder, "run": run, "values": values, "origin": origin,
                                       "view": run_view(run), "conditions": run_conditions(run, corner)}
    missing = [f"{bench} at {corner}" for bench in benches for corner in corners if (bench, corner) not in runs]
    if missing:
        raise DatasheetError("no run of " + ", ".join(missing))
    return runs


def check_figure(entry, row, corner, figure):
    """The figure from the curve must be the one that signoff judged."""
    judged = entry["values"].get((row, corner))
    if judged is None:
        raise DatasheetError(f"{shown(entry['folder'])}: values.csv has no {row} at {corner}")
    if abs(judged - figure) > AGREEMENT_DB:
        raise DatasheetError(f"{shown(entry['run'])}: {row} reads {figure:.4f} from the curve "
                             f"but {judged:.4f} in values.csv")


def read_ac(entry, state, corner):
    """Gain and S11 curves of one AC run, checked against signoff's figures."""
    scale, vectors = ngspice.read_table(entry["run"] / "ac.txt", AC_NAMES)
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    gain_curve = gain.gain_db(vectors["v(out_p)"] - vectors["v(out_n)"], emf)
    s11_curve = gain.s11_db(vectors["v(rf_p)"] - vectors["v(rf_n)"], emf)
    low, high = STATES[state]["band"]
    least_gain = gain.band_min(scale, gain_curve, low, high)
    worst_s11 = gain.band_max(scale, s11_curve, low, high)
    check_figure(entry, STATES[state]["gain"], corner, least_gain)
    check_figure(entry, STATES[state]["s11"], corner, worst_s11)
    say(f"  {STATES[state]['ac']} {corner}: {scale.size} points, gain {least_gain:.2f} dB, S11 {worst_s11:.2f} dB")
    return {"frequency": scale, "gain": gain_curve, "s11": s11_curve,
            "gain_figure": least_gain, "s11_figure": worst_s11}


def read_noise(entry, state, corner):
    """Noise figure curve of one noise run, checked against signoff's figure."""
    scale, output, gain_p, resistance_p = read_noise_run(entry["run"], "p")
    scale_n, output_n, gain_n, resistance_n = read_noise_run(entry["run"], "n")
    if scale_n.shape != scale.shape or not np.allclose(scale_n, scale, rtol=1e-9):
        raise DatasheetError(f"{shown(entry['run'])}: the two noise runs have different sweeps")
    if not np.allclose(output_n, output, rtol=1e-6, atol=0):
        raise DatasheetError(f"{shown(entry['run'])}: the two noise runs give different output noise")
    figure = noise.noise_figure_added_db(output, [gain_p, gain_n], [resistance_p, resistance_n])
    worst = gain.band_max(scale, figure, *STATES[state]["band"])
    check_figure(entry, STATES[state]["nf"], corner, worst)
    say(f"  {STATES[state]['noise']} {corner}: {scale.size} points, noise figure {worst:.2f} dB")
    return {"frequency": scale, "nf": figure, "nf_figure": worst}


def read_all(runs, corners):
    """Curves of every state at every corner."""
    curves = {}
    for state, names in STATES.items():
        for corner in corners:
            ac = read_ac(runs[names["ac"], corner], state, corner)
            curves[state, corner] = {**ac, "ac_entry": runs[names["ac"], corner]}
            curves[state, corner]["noise"] = read_noise(runs[names["noise"], corner], state, corner)
            curves[state, corner]["noise_entry"] = runs[names["noise"], corner]
    return curves


def worst_corner(curves, state, corners, pick):
    """The corner whose figure pick returns largest."""
    return max(corners, key=lambda corner: pick(curves[state, corner]))


def limit_of(row):
    return row.get("min", row.get("max"))


def footer(figure, entries, corners, note=""):
    """The commands and commits that made the curves, and their views, in small text at the bottom."""
    origins = sorted({entry["origin"] for entry in entries})
    views = sorted({entry["view"] for entry in entries})
    text = (f"From {'; '.join(origins)}. View: {'; '.join(views)}. "
            f"Worst of {', '.join(corners)}.{note}")
    say(f"  footer: {text}")
    figure.text(0.01, 0.01, text, fontsize=5.5, ha="left", va="bottom", wrap=True)


def band_limit(axes, row, band, colour):
    low, high = band
    axes.axvspan(low / 1e9, high / 1e9, color=colour, alpha=0.12, lw=0)
    axes.hlines(limit_of(row), low / 1e9, high / 1e9, colors=colour, linestyles=":", lw=2)


def save(figure, path):
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    say(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def plot_gain(curves, corners, rows, out):
    """Gain against frequency in both states, tt and each state's worst corner."""
    figure, axes = plt.subplots(figsize=(7, 4.4))
    entries = []
    for state, names in STATES.items():
        worst = worst_corner(curves, state, corners, lambda curve: -curve["gain_figure"])
        say(f"  least {names['gain']} at {worst}")
        for corner, style in (("tt", "-"), (worst, "--")):
            curve = curves[state, corner]
            label = f"{names['name']}, {curve['ac_entry']['conditions']}"
            if corner == worst:
                label += ", least in-band gain"
            axes.plot(curve["frequency"] / 1e9, curve["gain"], style, color=COLOURS[state], label=label)
            entries.append(curve["ac_entry"])
        band_limit(axes, rows[names["gain"]], names["band"], COLOURS[state])
    axes.set_xlim(1, 7)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -30))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain, differential output over source EMF (dB)")
    axes.set_title("corduo gain in both band states, the trap closed in the 5.2 GHz state (dotted: limits)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, entries, corners)
    save(figure, out / "datasheet_gain.png")


def plot_noise(curves, corners, rows, out):
    """Noise figure over each band's sweep, tt and each state's worst corner."""
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.8))
    entries = []
    for axes, (state, names) in zip(panels, STATES.items()):
        worst = worst_corner(curves, state, corners, lambda curve: curve["noise"]["nf_figure"])
        say(f"  highest {names['nf']} at {worst}")
        for corner, style in (("tt", "-"), (worst, "--")):
            curve = curves[state, corner]
            label = curve["noise_entry"]["conditions"] + (", highest in band" if corner == worst else "")
            axes.plot(curve["noise"]["frequency"] / 1e9, curve["noise"]["nf"], style, color=COLOURS[state],
                      label=label)
            entries.append(curve["noise_entry"])
        band_limit(axes, rows[names["nf"]], names["band"], COLOURS[state])
        axes.set_title(names["name"], fontsize=9)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylim(0, limit_of(rows[names["nf"]]) + 1)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6.5, loc="lower center")
    panels[0].set_ylabel("noise figure, source at 290 K (dB)")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, entries, corners)
    save(figure, out / "datasheet_noise.png")


def plot_s11(curves, corners, rows, out):
    """Input match in both states, tt and each state's worst corner."""
    figure, axes = plt.subplots(figsize=(7, 4.0))
    entries = []
    for state, names in STATES.items():
        worst = worst_corner(curves, state, corners, lambda curve: curve["s11_figure"])
        say(f"  highest {names['s11']} at {worst}")
        for corner, style in (("tt", "-"), (worst, "--")):
            curve = curves[state, corner]
            label = f"{names['name']}, {curve['ac_entry']['conditions']}"
            if corner == worst:
                label += ", highest in band"
            axes.plot(curve["frequency"] / 1e9, curve["s11"], style, color=COLOURS[state], label=label)
            entries.append(curve["ac_entry"])
        band_limit(axes, rows[names["s11"]], names["band"], COLOURS[state])
    axes.set_xlim(1, 7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11, 100 ohm differential (dB)")
    axes.set_title("corduo input match (dotted: the specification's limits)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, entries, corners)
    save(figure, out / "datasheet_s11.png")


def read_record(path, what):
    """A two-column text record: '#' lines are comments, every other line two numbers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what} record")
    points = []
    comments = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            comments += 1
            continue
        tokens = line.split()
        if len(tokens) != 2:
            raise DatasheetError(f"{path}:{number}: {len(tokens)} columns, a record has two")
        try:
            point = [float(token) for token in tokens]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not np.all(np.isfinite(point)):
            raise DatasheetError(f"{path}:{number}: NaN or infinite value")
        points.append(point)
    if len(points) < 2:
        raise DatasheetError(f"{path}: {len(points)} points, a curve needs at least two")
    data = np.array(points)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: first column is not strictly increasing")
    say(f"  {shown(path)}: {len(points)} points, {comments} comment lines")
    return data[:, 0], data[:, 1]


def records_present(paths, plot, expected):
    """True when every record of a plot exists; a missing one fails only when records are expected."""
    missing = [path for path in paths if not Path(path).is_file()]
    if not missing:
        return True
    text = f"no {', '.join(shown(path) for path in missing)}, so {plot} is not written"
    if expected:
        raise DatasheetError(text)
    say(text)
    return False


def plot_compression(model_path, transistor_path, limit_row, out):
    """Gain against input power at 2.44 GHz, model and transistors."""
    figure, axes = plt.subplots(figsize=(7, 4.0))
    for path, label, style in ((model_path, "Verilog-A model", "-"), (transistor_path, "transistors", "o--")):
        power, gain_db = read_record(path, "compression")
        axes.plot(power, gain_db, style, ms=3, label=label)
        axes.axhline(gain_db[0] - 1, color="grey", lw=0.8, ls=":")
    axes.axvline(limit_of(limit_row), color="tab:red", ls=":", lw=2,
                 label=f"specification's least input P1dB, {limit_of(limit_row):g} dBm")
    axes.set_xlabel("input power at 2.44 GHz (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("corduo compression, 2.4 GHz state (grey: 1 dB under the gain at the least input)",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"From records {shown(model_path)} (model) and {shown(transistor_path)} (transistors).",
                fontsize=5.5, ha="left", va="bottom")
    save(figure, out / "datasheet_compression.png")


def plot_blocker(blocker_path, out):
    """Gain drop in the 2.4 GHz state against the power of a 5.2 GHz blocker."""
    figure, axes = plt.subplots(figsize=(7, 4.0))
    power, drop = read_record(blocker_path, "blocker")
    axes.plot(power, drop, "o-", ms=3, color="tab:blue")
    axes.set_xlabel("blocker power at 5.2 GHz (dBm)")
    axes.set_ylabel("drop of the 2.4 GHz gain (dB)")
    axes.set_title("corduo desensitisation by a 5.2 GHz blocker, 2.4 GHz state", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"From record {shown(blocker_path)}.", fontsize=5.5, ha="left", va="bottom")
    save(figure, out / "datasheet_blocker.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path,
                        help="a whole signoff run folder, or several single-bench folders of signoff sim --out")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "corduo.limits.toml")
    parser.add_argument("--compression-model", type=Path, default=RECORDS / "compression_model.txt")
    parser.add_argument("--compression-transistors", type=Path, default=RECORDS / "compression_transistors.txt")
    parser.add_argument("--blocker", type=Path, default=RECORDS / "blocker.txt")
    parser.add_argument("--expect-records", action="store_true",
                        help="fail when a compression or blocker record is missing")
    parser.add_argument("--commit", help="the commit that made the runs; default HEAD of the repository that holds them")
    parser.add_argument("--command", help="the command that made the runs; default signoff run of the configuration "
                                          "that a folder's report.json names")
    options = parser.parse_args(arguments)

    try:
        corners, rows = load_limits(options.limits)
        if "tt" not in corners:
            raise DatasheetError(f"{options.limits}: no tt corner")
        if not options.out.is_dir():
            raise DatasheetError(f"{options.out}: no such folder")
        benches = [names[key] for names in STATES.values() for key in ("ac", "noise")]
        runs = find_runs(options.folders, corners, benches, options.commit, options.command)

        # curves of the runs
        say("reading the AC and noise runs")
        curves = read_all(runs, corners)

        # plots of the runs
        say("drawing the gain")
        plot_gain(curves, corners, rows, options.out)
        say("drawing the noise figure")
        plot_noise(curves, corners, rows, options.out)
        say("drawing the input match")
        plot_s11(curves, corners, rows, options.out)

        # plots of the records
        say("looking for the compression and blocker records")
        compression = [options.compression_model, options.compression_transistors]
        if records_present(compression, "datasheet_compression.png", options.expect_records):
            plot_compression(*compression, rows["p1db_2g4"], options.out)
        if records_present([options.blocker], "datasheet_blocker.png", options.expect_records):
            plot_blocker(options.blocker, options.out)
    except (DatasheetError, MeasureError) as error:
        sys.exit(f"datasheet: {error}")
    say("done")


if __name__ == "__main__":
    main()
