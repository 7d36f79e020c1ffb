#!/usr/bin/env python3
"""Typical-corner results table"""

import argparse
import itertools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, configuration  # noqa: E402

CONFIGURATION = Path("signoff/corduo.toml")

# the figures of each bench that the table shows, with their units
FIGURES = {
    "ac24": [("gain_db", "dB"), ("isolation_db", "dB"), ("s11_db", "dB"), ("trap_tone_min_v", "V")],
    "ac52": [("gain_db", "dB"), ("isolation_db", "dB"), ("s11_db", "dB")],
    "noise24": [("nf_db", "dB")],
    "noise52": [("nf_db", "dB")],
    "power": [("supply_mw", "mW")],
    "stability": [("k_min", ""), ("delta_max", ""), ("ringdown_db", "dB"), ("unsettled_responses", "")],
    "bandswitch": [("margin_db", "dB"), ("settle_powerup_ns", "ns"), ("settle_to52_ns", "ns"), ("settle_to24_ns", "ns")],
    "offbias": [("mid_settle_powerup_ns", "ns"), ("node_settle_powerup_ns", "ns"), ("mid_settle_to52_ns", "ns"),
                ("node_settle_to52_ns", "ns"), ("node_min_v", "V"), ("gate_node_max_v", "V"), ("trap_node_min_v", "V"),
                ("trap_gate_node_max_v", "V")],
    "driver": [("static_ma", "mA")],
    "standby": [("standby_ua", "uA")],
    "offgain": [("gain_db", "dB"), ("s11_2g4_db", "dB"), ("s11_5g2_db", "dB")],
    "wake24": [("wake_ns", "ns")],
    "wake52": [("wake_ns", "ns")],
    "wake_signal": [("node_min_v", "V"), ("gate_node_max_v", "V"), ("trap_node_min_v", "V"),
                    ("trap_gate_node_max_v", "V")],
}
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")
# the words and units of a row's conditions, at = {vdd = [...]}, in the table
CONDITIONS = {"vdd": ("vdd", "V"), "temp": ("temp", "C")}


class ConfigurationError(Exception):
    """A configuration whose rows the table cannot use."""


@dataclass
class Bound:
    row: str
    kind: str  # "min" or "max"
    value: float
    unit: str
    stretch: bool

    def text(self):
        words = "at least" if self.kind == "min" else "at most"
        return f"{words} {self.value:g}{' ' + self.unit if self.unit else ''}"

    def margin(self, figure):
        """How far the figure lies inside the bound; negative outside it."""
        return figure - self.value if self.kind == "min" else self.value - figure


def load_rows(path):
    """The [[spec]] rows of a configuration and of every file that it includes, in order."""
    try:
        found = configuration.tables(path, "spec")
    except MeasureError as error:
        raise ConfigurationError(str(error)) from None
    rows = []
    for row, source in found:
        if "figure" not in row or not ("min" in row or "max" in row):
            raise ConfigurationError(f"{source}: row {row.get('name', '?')} has no figure or no min or max")
        rows.append(row | {"source": str(source)})
    return rows


def bounds_at(rows, corner):
    """The bounds on each figure, (bench, name), that hold at one corner without mismatch samples.

    A row that names its corners holds only at those. Rows judged over samples are left out,
    because this table runs none.
    """
    bounds = {}
    for row in rows:
        if row.get("samples") or corner not in row.get("corners", [corner]):
            continue
        bench, _, name = row["figure"].partition(".")
        for kind in ("min", "max"):
            if kind in row:
                bounds.setdefault((bench, name), []).append(
                    Bound(row["name"], kind, float(row[kind]), row.get("unit", ""), bool(row.get("stretch"))))
    return bounds


def sweeps_at(rows, corner):
    """The conditions that each figure, (bench, name), is run at, from the at tables of the rows
    that hold at one corner without mismatch samples, as a set of sorted (name, value) tuples."""
    sweeps = {}
    for row in rows:
        if row.get("samples") or corner not in row.get("corners", [corner]) or not row.get("at"):
            continue
        names = sorted(row["at"])
        values = [row["at"][name] if isinstance(row["at"][name], list) else [row["at"][name]] for name in names]
        points = {tuple(zip(names, map(float, combination))) for combination in itertools.product(*values)}
        bench, _, name = row["figure"].partition(".")
        sweeps.setdefault((bench, name), set()).update(points)
    return sweeps


def read_points(text, bench, corner):
    """Each figure's values by their conditions from the run lines of signoff sim.

    A run line is "BENCH CORNER: name=value, ...", or "BENCH CORNER vdd=1.32: ..." for a point of a
    row's at table, whose conditions become a sorted (name, value) tuple.
    """
    points = {}
    for line in text.splitlines():
        head, _, figures = line.partition(": ")
        words = head.split(" ")
        if words[:2] != [bench, corner] or not all(re.fullmatch(r"\w+=[-+0-9.eE]+", word) for word in words[2:]):
            continue
        conditions = tuple(sorted((name, float(value)) for name, value in (word.split("=") for word in words[2:])))
        for name, value in PAIR.findall(figures):
            points.setdefault(name.lower(), {})[conditions] = float(value)
    return points


def condition_text(conditions):
    """Words for a point's conditions, such as "vdd 1.32 V"."""
    words = []
    for name, value in conditions:
        label, unit = CONDITIONS.get(name, (name, ""))
        words.append(f"{label} {value:g}{' ' + unit if unit else ''}")
    return ", ".join(words)


def simulate(bench, corner):
    """One bench at one corner through signoff sim; its figures' values by their conditions."""
    print(f"results: running {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", str(CONFIGURATION), bench, "--corner", corner, "--samples", "0"],
                          capture_output=True, text=True)
    print(f"results: {bench} finished with exit code {done.returncode}", flush=True)
    return bench, done.returncode, read_points(done.stdout, bench, corner), done.stdout + done.stderr


def number(value, unit):
    return f"{value:.4g}{' ' + unit if unit else ''}"


def worst(points, binding):
    """The point of a sweep nearest to failing its tightest bound, or the largest without a bound.

    A NaN anywhere in the sweep is the sweep's figure, so that it fails.
    """
    for conditions, value in points.items():
        if math.isnan(value):
            return conditions, value
    if binding:
        return min(points.items(), key=lambda point: min(bound.margin(point[1]) for bound in binding))
    return max(points.items(), key=lambda point: point[1])


def table(outcomes, bounds, corner, sweeps=None):
    """The table's lines, the figures not measured and the rows that fail, from the benches' outcomes.

    A figure run at several conditions (sweeps, from sweeps_at) is measured only when every point
    was read. It shows its worst point with that point's conditions, such as its supply.
    """
    sweeps = sweeps or {}
    lines = ["| bench | figure | value | limit | margin | rows |", "|---|---|---|---|---|---|"]
    goals, missing, failing = [], [], []
    for bench, code, readings, _ in outcomes:
        for name, unit in FIGURES.get(bench, []):
            binding = [bound for bound in bounds.get((bench, name), []) if not bound.stretch]
            for bound in bounds.get((bench, name), []):
                if bound.unit != unit:
                    raise ConfigurationError(f"row {bound.row} gives {bench}.{name} in '{bound.unit}', "
                                             f"the bench prints '{unit}'")
            limit = "; ".join(dict.fromkeys(bound.text() for bound in binding))
            rows = ", ".join(dict.fromkeys(bound.row for bound in binding))
            # take the run's points, every point of a sweep
            points = readings.get(name, {})
            expected = sweeps.get((bench, name), {()})
            if code != 0 or not points or not expected <= set(points):
                missing.append(f"{bench}.{name}")
                lines.append(f"| {bench} | {name} | not measured | {limit} | | {rows} |")
                continue
            conditions, value = worst({point: points[point] for point in expected}, binding)
            shown = number(value, unit) + (f" at {condition_text(conditions)}" if conditions else "")
            # the tightest bound gives the margin
            margin = ""
            if binding:
                tightest = min(binding, key=lambda bound: bound.margin(value))
                distance = tightest.margin(value)
                margin = number(distance, unit)
                if not distance >= 0 or math.isnan(value):
                    margin += f", FAILS {tightest.row}"
                    failing.append(f"{bench}.{name} ({tightest.row})")
            lines.append(f"| {bench} | {name} | {shown} | {limit} | {margin} | {rows} |")
            for bound in bounds.get((bench, name), []):
                if bound.stretch:
                    met = "met" if bound.margin(value) >= 0 else "not met"
                    goals.append(f"{bound.row}: {bench}.{name} {bound.text()}, {shown}, {met}")
    return lines, goals, missing, failing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()

    try:
        rows = load_rows(CONFIGURATION)
        bounds, sweeps = bounds_at(rows, options.corner), sweeps_at(rows, options.corner)
    except ConfigurationError as error:
        sys.exit(f"results: {error}")
    with ThreadPoolExecutor(options.jobs) as pool:
        outcomes = list(pool.map(lambda bench: simulate(bench, options.corner), options.benches))

    try:
        lines, goals, missing, failing = table(outcomes, bounds, options.corner, sweeps)
    except ConfigurationError as error:
        sys.exit(f"results: {error}")
    print(f"\ncorduo at {options.corner}, {configuration.view(CONFIGURATION)}, from signoff sim\n")
    print(f"Limits are the rows of {CONFIGURATION} and the files that it includes, those that hold at "
          f"{options.corner}. Rows judged over mismatch samples are left out, because this table runs none. "
          "A figure with no row shows no limit. A figure that a row runs at several supplies (its at table) "
          "is the worst of them against its limit, and names the supply that gave it.\n")
    print("\n".join(lines))
    if goals:
        print("\nStretch goals, which gate nothing:")
        for goal in goals:
            print(f"- {goal}")
    if failing:
        print(f"\n{len(failing)} figures FAIL their limits at {options.corner}: {', '.join(failing)}")
    else:
        print(f"\nEvery {'measured ' if missing else ''}figure with a limit holds it at {options.corner}.")
    if missing:
        print(f"{len(missing)} figures were not measured, so their limits are not judged: {', '.join(missing)}")
        for bench, code, values, log in outcomes:
            if code != 0:
                print(f"\n{bench} failed; the end of its output:\n{log[-1500:]}", file=sys.stderr)
    if missing or failing:
        sys.exit(1)


if __name__ == "__main__":
    main()
