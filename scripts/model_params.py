"""Fitted model parameters at every corner, into model/corduo.lib"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, configuration, provenance  # noqa: E402

CONFIG = Path("signoff/corduo.toml")
MODEL = Path("model/corduo.va")
LIBRARY = Path("model/corduo.lib")
RUNS = Path("build/model-params")
# The model bench fits the model and compares it with the transistors, and the model_wake bench
# fits it again and adds the lag's time constant. A parameter that both print must agree.
BENCHES = ("model", "model_wake")
MODEL_NAME = "corduo_model"
JOBS = 2

# The model's fixed constants, which the bench does not fit: the band centres and the Q-10 loss.
FIXED = ("band_low", "band_high", "quality")

# figures written beside each section, as the bench printed them
FIGURES = (
    "transistor_gain_2g4_db", "model_gain_2g4_db", "transistor_gain_5g2_db", "model_gain_5g2_db",
    "transistor_s11_2g4_db", "model_s11_2g4_db", "transistor_s11_5g2_db", "model_s11_5g2_db",
    "fit_error_pct",
)

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
PARAMETER_DECLARATION = re.compile(r"^\s*parameter\s+real\s+([a-z_][a-z0-9_]*)\s*=", re.IGNORECASE)


class ParamsError(Exception):
    pass


def log(message):
    print(f"model-params: {message}", flush=True)


def corners(config):
    """The corners of a configuration and the files it includes, in their order."""
    try:
        found = [corner for corner, _ in configuration.tables(config, "corner", ROOT)]
    except MeasureError as error:
        raise ParamsError(str(error)) from None
    if not found:
        raise ParamsError(f"{config} and its includes define no corner")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ParamsError(f"{config}: a corner has no {key}")
    names = [corner["name"] for corner in found]
    if len(set(names)) != len(names):
        raise ParamsError(f"{config}: a corner is defined twice")
    return found


def declared_parameters(model):
    """Names of the real parameters that the Verilog-A model declares."""
    try:
        text = Path(model).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {model}: {error}") from None
    names = [match.group(1) for match in map(PARAMETER_DECLARATION.match, text.splitlines()) if match]
    if not names:
        raise ParamsError(f"{model} declares no real parameter")
    return names


def sim_command(config, corner, runs):
    return ["signoff", "sim", str(config), *BENCHES, "--corner", corner, "--samples", "0",
            "--out", str(Path(runs) / corner)]


def tree_state(ignore):
    """The commit of the tree and whether it holds uncommitted changes, the generated file aside."""
    try:
        return provenance.tree_state(ROOT, leave_out=[ignore], untracked=True)
    except MeasureError as error:
        raise ParamsError(f"cannot read the git state of {ROOT}: {error}") from None


def run(arguments):
    """Run the model benches at every corner, at most arguments.jobs at once, into arguments.runs."""
    config, runs = Path(arguments.config), Path(arguments.runs)
    names = [corner["name"] for corner in corners(config)]
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "runs.json").unlink(missing_ok=True)
    commit, changed = tree_state(LIBRARY)
    log(f"commit {commit}{', with uncommitted changes' if changed else ''}; corners {', '.join(names)}; "
        f"{arguments.jobs} at once")

    # start each corner as a slot frees
    waiting, running, results = list(names), {}, {}
    started = time.monotonic()
    while waiting or running:
        while waiting and len(running) < arguments.jobs:
            name = waiting.pop(0)
            command = sim_command(config, name, runs)
            log(f"start {name}: {' '.join(command)}")
            stream = open(runs / f"{name}.log", "w")
            process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, stream, time.monotonic(), command)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, stream, begun, command = running.pop(pid)
        stream.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - begun
        results[name] = {"command": " ".join(command), "status": process.returncode,
                         "user_s": round(usage.ru_utime, 2), "system_s": round(usage.ru_stime, 2),
                         "wall_s": round(wall, 2)}
        log(f"end {name}: signoff exited with {process.returncode}, {usage.ru_utime:.1f} s user CPU, "
            f"{wall:.1f} s wall")
    wall = time.monotonic() - started
    summary = {"commit": commit, "uncommitted": changed, "config": str(config), "corners": names,
               "runs": results}
    (runs / "runs.json").write_text(json.dumps(summary, indent=1) + "\n")
    cpu = sum(result["user_s"] + result["system_s"] for result in results.values())
    log(f"{len(names)} corners in {wall:.0f} s wall, {cpu:.0f} s CPU of signoff and its simulations")
    return 0


def command_figures(path):
    """The figures that a command bench printed as 'name = value', as text, by name."""
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise ParamsError(f"{path} is missing: the bench's printed output") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ParamsError(f"{path}: {name} is printed twice")
        figures[name] = value.strip()
    return figures


def number(figures, name, path):
    if name not in figures:
        raise ParamsError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise ParamsError(f"{path}: cannot parse {name} = {figures[name]}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ParamsError(f"{path}: {name} = {figures[name]} is not a finite number")
    return value


def missed_rows(folder, log_path):
    """Names of the rows that the run missed; ParamsError if a row was not measured.

    signoff exits with 1 on a missed row as well as on a failed run. Its table gives each row's
    status, and its printed lines name the missed rows.
    """
    table = folder / "spec" / "table.md"
    if not table.is_file():
        raise ParamsError(f"{folder}: signoff wrote no spec/table.md, so the run did not end")
    states = [line.split("|")[-2].strip() for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if not states:
        raise ParamsError(f"{table}: no rows")
    if any(not state.startswith(("met", "missed")) for state in states):
        raise ParamsError(f"{folder}: a row was not measured ({', '.join(states)}): the run failed")
    try:
        printed = log_path.read_text(errors="replace")
    except OSError:
        raise ParamsError(f"{log_path} is missing: signoff's printed output") from None
    names = re.findall(r"^row (\S+), missed", printed, re.MULTILINE)
    if len(names) != sum(state.startswith("missed") for state in states):
        raise ParamsError(f"{log_path}: names {len(names)} missed rows where {table} has "
                          f"{sum(state.startswith('missed') for state in states)}")
    return names


def header_conditions(path):
    """Temperature, supply and kit sections that signoff gave the run."""
    try:
        text = path.read_text()
    except OSError:
        raise ParamsError(f"{path} is missing: the run's header from signoff") from None
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temperature or not supply:
        raise ParamsError(f"{path}: no .temp or .param vdd")
    sections = []
    for match in re.finditer(r"^\.lib\s+\S+\s+(\S+)", text, re.MULTILINE):
        if match.group(1) not in sections:
            sections.append(match.group(1))
    return float(temperature.group(1)), float(supply.group(1)), sections


def corner_section(corner, runs, summary, required):
    """The lines of one corner's section, or ParamsError."""
    name = corner["name"]
    result = summary["runs"].get(name)
    if name not in summary["corners"] or result is None:
        raise ParamsError(f"corner {name} was not run: run make model-params")
    folder = Path(runs) / name
    outputs = [folder / "spec" / bench / name / "command.log" for bench in BENCHES]
    log_path = Path(runs) / f"{name}.log"
    if result["status"] not in (0, 1):
        raise ParamsError(f"corner {name}: signoff exited with {result['status']}, see {log_path}")
    missed = missed_rows(folder, log_path)
    if result["status"] == 1 and not missed:
        raise ParamsError(f"corner {name}: signoff exited with 1 and missed no row, see {log_path}")
    printed = [command_figures(output) for output in outputs]
    figures, output = printed[0], outputs[0]

    # take every fitted parameter, each printed alike by both benches or by one alone
    parameters = {}
    for bench_figures, bench_output in zip(printed, outputs):
        for key, value in bench_figures.items():
            if not key.startswith("parameter_"):
                continue
            key = key[len("parameter_"):]
            if key in parameters and parameters[key][0] != value:
                raise ParamsError(f"{bench_output}: {key} = {value}, where {parameters[key][1]} has "
                                  f"{parameters[key][0]}: the two fits differ")
            parameters.setdefault(key, (value, bench_output))
    missing = [key for key in required if key not in parameters]
    if missing:
        raise ParamsError(f"{' and '.join(str(path) for path in outputs)}: no parameter {', '.join(missing)}")
    unknown = [key for key in parameters if key not in required]
    if unknown:
        raise ParamsError(f"{output}: {', '.join(unknown)} is not a parameter of the model")
    for key in required:
        number({key: parameters[key][0]}, key, parameters[key][1])
    shown = {key: number(figures, key, output) for key in FIGURES}

    # check the run's conditions against the configuration
    temperature, supply, sections = header_conditions(output.parent / "header.spice")
    if abs(temperature - float(corner["temp"])) > 1e-9 or abs(supply - float(corner["vdd"])) > 1e-9:
        raise ParamsError(f"corner {name}: the run had {supply:g} V and {temperature:g} C, the configuration "
                          f"{corner['vdd']} V and {corner['temp']} C: run make model-params again")
    devices = [f"process {corner['process']}"]
    devices += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]

    state = "with uncommitted changes" if summary["uncommitted"] else "clean"
    lines = [
        "",
        f".lib {name}",
        f"* corner {name} of {summary['config']}",
        f"* supply_v = {corner['vdd']}",
        f"* temperature_c = {corner['temp']}",
        f"* devices = {', '.join(devices)}",
        f"* kit_sections = {' '.join(sections)}",
    ]
    lines += [f"* {key} = {figures[key]}" for key in FIGURES]
    lines += [
        f"* rows_missed = {' '.join(missed) if missed else 'none'}",
        f"* run = {result['command']}",
        f"* commit = {summary['commit']}, {state}",
        f".model {MODEL_NAME} corduo",
    ]
    lines += [f"+ {key}={parameters[key][0]}" for key in required]
    lines.append(f".endl {name}")
    log(f"{name}: {len(required)} parameters, gain {shown['model_gain_2g4_db']:.2f} dB against "
        f"{shown['transistor_gain_2g4_db']:.2f} dB at 2.44 GHz and {shown['model_gain_5g2_db']:.2f} dB against "
        f"{shown['transistor_gain_5g2_db']:.2f} dB at 5.25 GHz")
    for row in missed:
        log(f"note: {name}: the run missed row {row}")
    return lines


def write(arguments):
    """Write the library from the runs, or fail and leave the old file as it was."""
    runs, out = Path(arguments.runs), Path(arguments.out)
    summary_path = runs / "runs.json"
    try:
        summary = json.loads(summary_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParamsError(f"cannot read {summary_path} ({error}): run make model-params") from None
    config_corners = corners(arguments.config)
    required = [key for key in declared_parameters(arguments.model) if key not in FIXED]
    log(f"reading {len(config_corners)} corners from {runs}, {len(required)} parameters each")

    lines = [
        "* corduo model parameters",
        "",
        "* Generated by make model-params (scripts/model_params.py) from the model benches' runs",
        "* at each corner of the specification. Do not edit this file: run make model-params again.",
        "*",
        "* Load the compiled model, then .lib this file with a corner's name. Each section holds the",
        f"* .model card {MODEL_NAME} of that corner's fitted parameters, and before it the corner's",
        "* conditions, the band-centre figures of the transistors and of this model, the rows that",
        "* the run missed, and the run that made it. A gain is the differential output voltage over",
        "* the source EMF, and an S11 that of the 100 ohm differential input. 2g4 is 2.44 GHz in the",
        "* 2.4 GHz state and 5g2 is 5.25 GHz in the 5.2 GHz state.",
    ]
    for corner in config_corners:
        lines += corner_section(corner, runs, summary, required)

    # write whole, then rename over the old file
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, out)
    log(f"wrote {out}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    runner = commands.add_parser("run", help="run the model benches at every corner")
    runner.add_argument("--config", default=str(CONFIG))
    runner.add_argument("--runs", default=str(RUNS))
    runner.add_argument("--jobs", type=int, default=JOBS)
    writer = commands.add_parser("write", help="write the library from the runs")
    writer.add_argument("--config", default=str(CONFIG))
    writer.add_argument("--model", default=str(MODEL))
    writer.add_argument("--runs", default=str(RUNS))
    writer.add_argument("--out", default=str(LIBRARY))
    arguments = parser.parse_args()
    if arguments.step == "run" and arguments.jobs < 1:
        parser.error("--jobs takes at least 1")
    # read paths from the project's root, as signoff does
    os.chdir(ROOT)
    try:
        return run(arguments) if arguments.step == "run" else write(arguments)
    except ParamsError as error:
        print(f"model-params: error: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
