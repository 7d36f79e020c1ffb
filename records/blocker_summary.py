"""Blocker record summary"""

import argparse
import shutil
from pathlib import Path

import numpy as np

from measure import MeasureError, ngspice, post
from model import blocker


def say(text):
    print(f"blocker summary: {text}", flush=True)


def read_cpu(path):
    """User plus system seconds from a file of /usr/bin/time -f '%U %S'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such timing")
    tokens = path.read_text().split()
    try:
        user, system = float(tokens[-2]), float(tokens[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unparsed timing '{' '.join(tokens)}'") from None
    return user + system


def read_curve(path):
    """The record's blocker powers and gain drops."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no blocker record")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected two columns and at least two rows, got {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: powers do not rise")
    return data[:, 0], data[:, 1]


def drop_at(powers, drops, power):
    """The model's drop at one power, interpolated; fails outside the sweep."""
    if not powers[0] <= power <= powers[-1]:
        raise MeasureError(f"{power:.2f} dBm lies outside the sweep, {powers[0]:g} to {powers[-1]:g} dBm")
    return float(np.interp(power, powers, drops))


def check_spot_power(spot_dbm, desense_dbm, deck="records/blocker_spot.sp"):
    """The spot run must sit at the model's 1 dB point rounded to 0.5 dB."""
    expected = round(desense_dbm * 2) / 2
    if abs(spot_dbm - expected) > 0.05:
        raise MeasureError(f"the transistor run has {spot_dbm:.2f} dBm of blocker, but the model's 1 dB point "
                           f"{desense_dbm:.2f} dBm rounds to {expected:g} dBm: set blocker_dbm in {deck}")
    return expected


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_run", type=Path, help="run folder of the blocker bench")
    parser.add_argument("spot_run", type=Path, help="run folder of the blocker_spot bench")
    parser.add_argument("--model-cpu", type=Path, required=True)
    parser.add_argument("--spot-cpu", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--state", choices=sorted(blocker.DIRECTIONS), default="low",
                        help="the amplifier's state: low for 2.4 GHz, high for 5.2 GHz")
    options = parser.parse_args(arguments)
    direction = blocker.DIRECTIONS[options.state]
    suffix = "" if options.state == "low" else "_5g2"

    # read both runs
    say(f"reading {options.model_run} and {options.spot_run}")
    # Both print their figures as 'name = number', as ngspice's print does.
    model = ngspice.read_printed(options.model_run / "command.log",
                                 ["small_signal_gain_db", "desense_1db_dbm", "gate_source_at_desense_v", "model_cpu_s"])
    spot = ngspice.read_printed(options.spot_run / "post.log",
                                ["blocker_dbm", "gain_clear_db", "gain_blocked_db", "desense_db", "gate_source_peak_v"])
    powers, drops = read_curve(options.model_run / direction.record)
    check_spot_power(spot["blocker_dbm"], model["desense_1db_dbm"], f"records/blocker_spot{suffix}.sp")
    model_drop = drop_at(powers, drops, spot["blocker_dbm"])

    # write the record and its summary
    options.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(options.model_run / direction.record, options.out / direction.record)
    lines = [
        f"corduo {direction.blocker_frequency / 1e9:g} GHz blocker, {direction.label}, tt: "
        f"{blocker.SIGNAL_DBM:g} dBm at {direction.signal_frequency / 1e9:g} GHz",
        f"model small-signal gain             {model['small_signal_gain_db']:.3f} dB",
        f"model 1 dB desensitisation          {model['desense_1db_dbm']:.2f} dBm",
        f"model gate-source peak there        {model['gate_source_at_desense_v']:.4f} V",
        f"transistor run's blocker            {spot['blocker_dbm']:.2f} dBm",
        f"transistor gain without, with it    {spot['gain_clear_db']:.3f} dB, {spot['gain_blocked_db']:.3f} dB",
        f"transistor gain drop                {spot['desense_db']:.3f} dB",
        f"model gain drop at the same power   {model_drop:.3f} dB",
        f"transistor gate-source peak         {spot['gate_source_peak_v']:.4f} V",
        f"model transient CPU time            {model['model_cpu_s']:.1f} s",
        f"model command CPU time, fit too     {read_cpu(options.model_cpu):.1f} s",
        f"transistor command CPU time         {read_cpu(options.spot_cpu):.1f} s",
        "CPU times are user plus system seconds; the command times include signoff's extraction of lna_core",
    ]
    (options.out / f"blocker_summary{suffix}.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        say(line)


if __name__ == "__main__":
    post.run(main, "blocker summary")
