"""Wake-up record with the reference stopped, from made-up run logs"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CORNERS = ["tt", "ss_cold"]
COMMAND = "make wake-reference-record"


def write_runs(folder, stopped=None, running=None, status="0"):
    """Logs, statuses and times of both benches at each corner, as the make target writes them."""
    stopped = stopped or {"tt": "wake_ns=82.03, standby_ua=0.02754", "ss_cold": "wake_ns=95.1, standby_ua=0.004"}
    running = running or {"tt": "wake_ns=80.24", "ss_cold": "wake_ns=93.0"}
    for bench, lines in (("wake_reference", stopped), ("wake24", running)):
        for corner in CORNERS:
            base = folder / f"{bench}_{corner}"
            base.with_suffix(".log").write_text(f"{bench} {corner}: {lines[corner]}\nNot a sign-off.\n")
            base.with_suffix(".status").write_text(f"{status}\n")
            base.with_suffix(".time").write_text("61.7 s user CPU, 61.8 s wall\n")


def run(folder):
    print(f"running record_wake_reference on {folder}")
    return subprocess.run([sys.executable, str(ROOT / "records" / "record_wake_reference.py"), str(folder), *CORNERS,
                           "--command", COMMAND, "--commit", "1234abc"], cwd=ROOT, capture_output=True, text=True)


def test_record_tabulates_both_benches_at_each_corner(tmp_path):
    write_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    record = (tmp_path / "wake_reference.txt").read_text()
    assert f"from {COMMAND} at commit 1234abc" in record
    assert "| tt | 82.03 ns | 80.24 ns | +1.79 ns | 0.02754 uA |" in record
    assert "| ss_cold | 95.10 ns | 93.00 ns | +2.10 ns | 0.004 uA |" in record
    assert "tt: wake24, exit status 0, 61.7 s user CPU, 61.8 s wall" in record


def test_missing_figure_failed_run_or_missing_log_fails(tmp_path):
    write_runs(tmp_path, stopped={"tt": "wake_ns=82.03", "ss_cold": "wake_ns=95.1, standby_ua=0.004"})
    result = run(tmp_path)
    assert result.returncode != 0 and "wake_reference.standby_ua is missing at tt" in result.stderr
    write_runs(tmp_path, status="1")
    result = run(tmp_path)
    assert result.returncode != 0 and "exited with 1" in result.stderr
    (tmp_path / "wake24_ss_cold.log").unlink()
    result = run(tmp_path)
    assert result.returncode != 0 and "wake24_ss_cold.log is missing" in result.stderr
