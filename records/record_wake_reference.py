"""Wake-up record with the reference stopped in power-down, beside wake24, from the runs at each corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, configuration, provenance  # noqa: E402

# benches of the record: the reference stopped, and wake24 with it running
STOPPED = "wake_reference"
RUNNING = "wake24"


def read_run(folder, bench, corner):
    """Figures, exit status and CPU time of one bench's run at one corner; a missing part is an error.

    signoff sim ends its output with one line 'BENCH CORNER: name=value, name=value'.
    """
    paths = [folder / f"{bench}_{corner}.{suffix}" for suffix in ("log", "status", "time")]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    log, status, timing = (path.read_text().strip() for path in paths)
    figures = {}
    for line in re.findall(rf"^{bench} {corner}: (.*)$", log, re.M):
        for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line):
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasureError(f"{bench} at {corner}: unparsed figure {name}={value}") from None
    return figures, status, timing.splitlines()[-1] if timing else "no time"


def record(folder, corners, command, commit, records, signoff):
    """The record's lines, and the runs that failed or lack a figure."""
    lines = [f"corduo wake-up into the 2.4 GHz state, reference stopped in power-down against running, "
             f"from {command} at commit {commit}",
             f"{STOPPED}: {records}, {configuration.view(records)}; {RUNNING}: {signoff}, {configuration.view(signoff)}",
             "", "| corner | wake-up, reference stopped | wake-up, reference running | difference | "
             "supply current in power-down, reference stopped |", "|---|---|---|---|---|"]
    runs, problems = [], []
    for corner in corners:
        found = {}
        for bench in (STOPPED, RUNNING):
            figures, status, timing = read_run(folder, bench, corner)
            found[bench] = figures
            runs.append(f"{corner}: {bench}, exit status {status}, {timing}")
            if status != "0":
                problems.append(f"{bench} at {corner} exited with {status}")
        stopped, running = found[STOPPED].get("wake_ns"), found[RUNNING].get("wake_ns")
        current = found[STOPPED].get("standby_ua")
        for name, value in (("wake_reference.wake_ns", stopped), ("wake24.wake_ns", running),
                            ("wake_reference.standby_ua", current)):
            if value is None:
                problems.append(f"{name} is missing at {corner}")
        cells = [f"{stopped:.2f} ns" if stopped is not None else "missing",
                 f"{running:.2f} ns" if running is not None else "missing",
                 f"{stopped - running:+.2f} ns" if None not in (stopped, running) else "",
                 f"{current:.4g} uA" if current is not None else "missing"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines + ["", "Runs:"] + runs, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", help="the commit that the runs were made from, HEAD of this tree unless given")
    parser.add_argument("--records", default="records/corduo_records.toml")
    parser.add_argument("--signoff", default="signoff/corduo.toml")
    arguments = parser.parse_args()

    try:
        commit = arguments.commit or provenance.described(Path.cwd())
        lines, problems = record(arguments.folder, arguments.corners, arguments.command, commit,
                                 arguments.records, arguments.signoff)
    except MeasureError as error:
        sys.exit(f"record_wake_reference: {error}")
    path = arguments.folder / "wake_reference.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"record_wake_reference: wrote {path}")
    if problems:
        sys.exit(f"record_wake_reference: {len(problems)} problems: {'; '.join(problems)}")


if __name__ == "__main__":
    main()
