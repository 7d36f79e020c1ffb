"""P1dB record from the summary lines of signoff sim"""

import subprocess
import sys
from pathlib import Path

import post_runner

ROOT = Path(__file__).parent.parent
record_p1db = post_runner.load_script("records/record_p1db.py")

CORNERS = ["tt", "ff_hot"]


def names():
    found = [name.format(state=state) for state in record_p1db.STATES for name, _ in record_p1db.FIGURES]
    return found + [name for name, _ in record_p1db.SWITCH_FIGURES]


def write_runs(folder, least_cascode, drop=None):
    for corner in CORNERS:
        figures = {name: 0.5 for name in names()}
        figures.update({f"cascode_vds_min_p1db_{state}_v": least_cascode for state in record_p1db.STATES})
        figures["p1db_2g4_dbm"] = -14.95
        figures.pop(drop, None)
        summary = ", ".join(f"{name}={value}" for name, value in figures.items())
        (folder / f"p1db_{corner}.log").write_text(f"progress line\np1db {corner}: {summary}\nNot a sign-off.\n")
        operating = "cascode_vds_op_v=0.84, cascode_vdsat_op_v=0.25, input_vds_op_v=0.25, input_vdsat_op_v=0.18"
        (folder / f"operating_point_{corner}.log").write_text(f"operating_point {corner}: {operating}\n")
        (folder / f"model_{corner}.log").write_text(f"model {corner}: fit_error_pct=3.5 and 40 more\n")
        for bench in ("p1db", "operating_point", "model"):
            (folder / f"{bench}_{corner}.status").write_text("0\n")
            (folder / f"{bench}_{corner}.time").write_text("100.0 s user CPU, 101.0 s wall\n")

    # the curves of the first corner
    post = folder / "p1db_tt" / "spec" / "p1db" / "tt"
    post.mkdir(parents=True, exist_ok=True)
    steps = "".join(f"p1db:  {power:.1f}   {20.3 - 0.01 * (power + 40):.3f}   +0.0001\n" for power in range(-40, -10, 2))
    post.joinpath("post.log").write_text("p1db: 2g4 state, steps\np1db:   dBm   gain dB\n" + steps
                                         + "p1db: 5g2 state, steps\np1db:  -40.0   22.0\n")
    for corner in CORNERS:
        model = folder / f"model_{corner}" / "spec" / "model" / corner
        model.mkdir(parents=True, exist_ok=True)
        model.joinpath("command.log").write_text("model: running\np1db_dbm = -13.95\ngain_error_db = 0.2\n")
    model = folder / "model_tt" / "spec" / "model" / "tt"
    model.joinpath("compression.txt").write_text("# model\n-40.0000 20.4\n-30.0000 20.39\n")


def run(folder):
    print(f"running record_p1db on {folder}")
    return subprocess.run([sys.executable, str(ROOT / "records" / "record_p1db.py"), str(folder)] + CORNERS,
                          capture_output=True, text=True)


def test_record_tabulates_both_corners_and_names_the_mechanism(tmp_path):
    write_runs(tmp_path, least_cascode=0.20)
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    record = (tmp_path / "p1db.txt").read_text()
    assert "-14.95" in record
    assert record.count("cascode headroom") == 4
    assert "100.0 s user CPU" in record
    assert "-13.95" in record
    curve = (tmp_path / "compression_transistors.txt").read_text().splitlines()
    assert curve[2] == "-40.00 20.3000" and len(curve) == 2 + 15
    assert "-30.0000 20.39" in (tmp_path / "compression_model.txt").read_text()

    write_runs(tmp_path, least_cascode=0.30)
    assert run(tmp_path).returncode == 0
    assert (tmp_path / "p1db.txt").read_text().count("gm compression") == 4


def test_missing_figure_or_failed_run_fails(tmp_path):
    write_runs(tmp_path, least_cascode=0.20, drop="unit8_gate_source_max_m22_5g2_v")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "unit8_gate_source_max_m22_5g2_v at tt" in result.stderr

    write_runs(tmp_path, least_cascode=0.20)
    (tmp_path / "p1db_ff_hot.status").write_text("1\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "ff_hot" in result.stderr

    (tmp_path / "operating_point_tt.time").unlink()
    assert run(tmp_path).returncode != 0
