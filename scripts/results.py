#!/usr/bin/env python3
"""Typical-corner results table"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# the figures of each bench that the table shows, with their units
FIGURES = {
    "ac24": [("gain_db", "dB"), ("isolation_db", "dB"), ("s11_db", "dB")],
    "ac52": [("gain_db", "dB"), ("isolation_db", "dB"), ("s11_db", "dB")],
    "noise24": [("nf_db", "dB")],
    "noise52": [("nf_db", "dB")],
    "power": [("supply_mw", "mW")],
    "stability": [("k_min", ""), ("delta_max", ""), ("ringdown_db", "dB"), ("unsettled_responses", "")],
    "bandswitch": [("margin_db", "dB"), ("settle_powerup_ns", "ns"), ("settle_to52_ns", "ns"), ("settle_to24_ns", "ns")],
    "offbias": [("mid_settle_powerup_ns", "ns"), ("node_settle_powerup_ns", "ns"), ("mid_settle_to52_ns", "ns"),
                ("node_settle_to52_ns", "ns"), ("node_min_v", "V"), ("gate_node_max_v", "V")],
    "driver": [("static_ma", "mA")],
    "standby": [("standby_ua", "uA")],
    "offgain": [("gain_db", "dB"), ("s11_2g4_db", "dB"), ("s11_5g2_db", "dB")],
    "wake24": [("wake_ns", "ns")],
    "wake52": [("wake_ns", "ns")],
    "wake_signal": [("node_min_v", "V"), ("gate_node_max_v", "V")],
}
# a bench run at several supplies shows its largest figure, because its one row is a maximum
LARGEST_OVER_SUPPLIES = {"standby"}
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


def simulate(bench, corner):
    """One bench at one corner through signoff sim; its figures by name."""
    print(f"results: running {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/corduo.toml", bench, "--corner", corner, "--samples", "0"],
                          capture_output=True, text=True)
    # read the run's line, "BENCH CORNER: name=value, ...", or one a supply, "BENCH CORNER vdd=V: ..."
    values = {}
    for line in done.stdout.splitlines():
        head, _, figures = line.partition(": ")
        if head == f"{bench} {corner}" or bench in LARGEST_OVER_SUPPLIES and re.fullmatch(rf"{bench} {corner} vdd=[0-9.]+", head):
            for name, value in PAIR.findall(figures):
                values[name.lower()] = max(float(value), values.get(name.lower(), float("-inf")))
    print(f"results: {bench} finished with exit code {done.returncode}", flush=True)
    return bench, done.returncode, values, done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()

    with ThreadPoolExecutor(options.jobs) as pool:
        outcomes = list(pool.map(lambda bench: simulate(bench, options.corner), options.benches))

    failed = False
    print(f"\ncorduo at {options.corner}, lna_core extracted, from signoff sim\n")
    print(f"| bench | figure | value |\n|---|---|---|")
    for bench, code, values, log in outcomes:
        for name, unit in FIGURES.get(bench, []):
            if code != 0 or name not in values:
                failed = True
                print(f"| {bench} | {name} | not measured |")
            else:
                print(f"| {bench} | {name} | {values[name]:.4g} {unit} |")
    if failed:
        for bench, code, values, log in outcomes:
            if code != 0:
                print(f"\n{bench} failed; the end of its output:\n{log[-1500:]}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
