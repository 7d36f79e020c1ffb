#!/usr/bin/env python3
"""Corner crossings of corduo"""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.configuration import words  # noqa: E402

CONFIG = Path("signoff/corduo.toml")
FOLDER = Path("build/crossings")
NAME = "corduo_crossings"
DOCUMENT = Path("doc/crossings.rst")

# the shortest benches of the whole circuit
BENCHES = ["ac24", "ac52", "noise24", "noise52", "stability"]

# crossings that the specification's ranges allow and the locked corners leave out
CORNERS = [
    {"name": "ss_bcs_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_bcs_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_wcs_hot", "process": "ff", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_wcs_cold", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]


def load(path):
    if not path.is_file():
        sys.exit(f"crossings: no {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def value_text(value):
    """A TOML value for the few types the configurations use."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"crossings: cannot write {value!r}")


def toml_text(document):
    """Scalars first, then tables, then arrays of tables."""
    lines = [f"{key} = {value_text(value)}" for key, value in document.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for key, value in document.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {value_text(item)}" for name, item in value.items()]
    for key, value in document.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {value_text(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def configuration():
    """The crossing configuration, and the rows left out with their reasons."""
    project = load(CONFIG)
    limits = load(Path(project["include"]))
    rows, left_out = [], []
    for row in limits.get("spec", []) + project.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES:
            continue
        if "corners" in row:
            left_out.append((row["name"], f"held at {', '.join(row['corners'])} only"))
        elif "samples" in row:
            left_out.append((row["name"], "a mismatch row, run at the typical corner"))
        else:
            rows.append(row)

    document = {key: value for key, value in limits.items() if key in ("kind", "kit")}
    for key in ("models", "library", "spice"):
        if key in project:
            document[key] = project[key]
    document["cell"] = project.get("cell", [])
    document["corner"] = CORNERS
    benches = {bench["name"]: bench for bench in project["bench"]}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        sys.exit(f"crossings: {CONFIG} has no bench {', '.join(missing)}")
    document["bench"] = [benches[name] for name in BENCHES]
    document["spec"] = rows
    return document, left_out


def verdicts(report):
    """signoff's verdict of each row: status and text, stretch rows from its notes."""
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        sys.exit("crossings: report.json holds no spec check")
    found = {item["name"]: (item["status"], item["text"]) for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+) (.*)$", note)
        if match:
            found[match.group(1)] = (f"stretch, {match.group(2)}", match.group(3))
    return found


def corner_values(path):
    """Value of each row at each corner, from signoff's values.csv."""
    if not path.is_file():
        sys.exit(f"crossings: signoff wrote no {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (record["value"], record["unit"], record["netlist"])
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def revision():
    """The commit the run was made on, and whether the tree had changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def document_text(document, left_out, found, values, command, seconds):
    corners = [corner["name"] for corner in CORNERS]
    drawn = [cell["name"] for cell in document.get("cell", []) if cell.get("layout")]
    # signoff's values name the top level's view, so the drawn cells are read from the configuration
    view = (words(drawn) + " drawn and extracted, the other blocks from their schematics") if drawn \
        else "every block from its schematic"
    lines = [
        "Corner crossings",
        "================",
        "",
        ".. This file is generated by ``make crossings`` (scripts/crossings.py). Do not edit it.",
        "",
        "corduo is run here at four corners that cross process against passives, which the five corners of",
        "the specification's lock leave out. The benches are " + ", ".join(f"``{name}``" for name in BENCHES) + ",",
        f"simulated with {view}, and signoff judges every row of theirs at these",
        f"corners against the specification's limits. This file was written by ``make crossings`` on {revision()},",
        f"{datetime.date.today().isoformat()}, from ``{' '.join(command)}``, which took {seconds:.0f} s.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - MOS",
        "     - Supply",
        "     - Temperature",
        "     - Resistors, capacitors, bipolars",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']} V",
                  f"     - {corner['temp']} C", f"     - {corner['res']}"]
    lines += [
        "",
        "Each value is the row's figure at one corner, as signoff wrote it. The verdict is signoff's, over",
        "the four corners, with the worst value and where it fell.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ] + [f"     - {name}" for name in corners] + ["     - Verdict"]
    for row in document["spec"]:
        name = row["name"]
        lines += [f"   * - {name}", f"     - {limit_text(row)}"]
        for corner in corners:
            value = values.get((name, corner))
            lines.append(f"     - {value[0]}" if value else "     - not measured")
        status, text = found.get(name, ("not judged", "signoff gave no verdict"))
        lines.append(f"     - {status}: {text}")
    if left_out:
        lines += ["", "These rows of the same benches are not run here:", ""]
        lines += [f"- ``{name}``, {reason}." for name, reason in left_out]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    # write the configuration
    document, left_out = configuration()
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / f"{NAME}.toml"
    config.write_text("# Generated by scripts/crossings.py from signoff/corduo.toml and its limits. Do not edit.\n\n"
                      + toml_text(document))
    print(f"crossings: wrote {config} with {len(document['spec'])} rows at {len(CORNERS)} corners", flush=True)

    # run it through signoff
    out = FOLDER / "signoff"
    command = ["signoff", "run", str(config), "--only", "spec", "-j", str(options.jobs), "-v", "--out", str(out)]
    print("crossings: " + " ".join(command), flush=True)
    started = time.monotonic()
    done = subprocess.run(command, text=True, capture_output=True)
    seconds = time.monotonic() - started
    (FOLDER / "signoff.log").write_text(done.stdout + done.stderr)
    print(done.stdout[-4000:], flush=True)
    report_path = out / "report.json"
    if not report_path.is_file():
        sys.exit(f"crossings: signoff wrote no {report_path} (exit {done.returncode}); see {FOLDER / 'signoff.log'}")

    # write the table, failures too
    found = verdicts(json.loads(report_path.read_text()))
    values = corner_values(out / "spec" / "values.csv")
    DOCUMENT.write_text(document_text(document, left_out, found, values, command, seconds))
    print(f"crossings: wrote {DOCUMENT}", flush=True)

    # fail on a row that failed or was not judged
    failed = [row["name"] for row in document["spec"]
              if not row.get("stretch") and found.get(row["name"], ("missing",))[0] != "pass"]
    if failed or done.returncode != 0:
        sys.exit(f"crossings: signoff exit {done.returncode}; rows not passed: {', '.join(failed) or 'none'}")
    print("crossings: every binding row passed at the crossings")


if __name__ == "__main__":
    main()
