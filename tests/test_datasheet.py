"""Datasheet plots from run folders"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post_runner

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
CORNERS = {"tt": "tt, 1.2 V, 27 C", "ss_hot": "ss, 1.08 V, 85 C, res wcs", "ss_cold": "ss, 1.08 V, -40 C",
           "ff_cold": "ff, 1.32 V, -40 C", "ff_hot": "ff, 1.08 V, 85 C"}
BOLTZMANN = 1.380649e-23
PLOTS = ["datasheet_gain.png", "datasheet_noise.png", "datasheet_s11.png"]


def figures(gain_24=20.0, gain_52=22.0, nf_24=2.5, nf_52=2.0, s11_24=-15.0, s11_52=-14.0):
    """Flat figures at every corner, to be changed one corner at a time."""
    return {corner: {"gain_2g4": gain_24, "gain_5g2": gain_52, "nf_2g4": nf_24, "nf_5g2": nf_52,
                     "s11_2g4": s11_24, "s11_5g2": s11_52} for corner in CORNERS}


def write_common(run, corner):
    """The deck's first line and the cells that the run simulated."""
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at {CORNERS[corner]}\n.end\n")
    (run / "cells.spice").write_text("* The cells of bench\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n")


def write_ac(run, corner, gain_db, s11_db):
    """An ac.txt as the AC benches write it: flat gain and a resistive input."""
    write_common(run, corner)
    frequency = np.linspace(1e9, 7e9, 121)
    gain = 10 ** (gain_db / 20)
    # S11 = 2 V / E - 1 with a real input below 100 ohm
    input_volts = (1 - 10 ** (s11_db / 20)) / 2
    columns = {"v(out_p)": gain / 2, "v(out_n)": -gain / 2, "v(rf_p)": input_volts / 2,
               "v(rf_n)": -input_volts / 2, "v(emf_p)": 0.5, "v(emf_n)": -0.5}
    header = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [f"{f:.9e} " + " ".join(f"{value:.9e} 0" for value in columns.values()) for f in frequency]
    (run / "ac.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def write_noise(run, corner, state, nf_db):
    """noise_p.txt and noise_n.txt as the noise benches write them, for a flat noise figure."""
    write_common(run, corner)
    low, high = (2.36e9, 2.52e9) if state == "24" else (5.05e9, 5.45e9)
    frequency = np.linspace(low, high, 41)
    gain, resistance = 5.0, 50.0
    source = 2 * 4 * BOLTZMANN * 290 * resistance * gain ** 2
    added = np.sqrt(source * (10 ** (nf_db / 10) - 1))
    for side in ("p", "n"):
        rows = [f"{f:.9e} {added:.9e} {added / gain:.9e} {resistance:.9e}" for f in frequency]
        text = "frequency onoise_spectrum inoise_spectrum source_resistance\n" + "\n".join(rows) + "\n"
        (run / f"noise_{side}.txt").write_text(text)


def write_values(folder, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value:.6g},dB,schematic" for row, corner, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def write_benches(folder, values, benches, corners):
    """Runs of the given benches and corners in one run folder, with its values.csv."""
    rows = []
    for bench in benches:
        state = bench[-2:]
        names = ("gain_2g4", "s11_2g4", "nf_2g4") if state == "24" else ("gain_5g2", "s11_5g2", "nf_5g2")
        for corner in corners:
            run = folder / "spec" / bench / corner
            if bench.startswith("ac"):
                write_ac(run, corner, values[corner][names[0]], values[corner][names[1]])
                rows += [(names[0], corner, values[corner][names[0]]), (names[1], corner, values[corner][names[1]])]
            else:
                write_noise(run, corner, state, values[corner][names[2]])
                rows.append((names[2], corner, values[corner][names[2]]))
    write_values(folder, rows)


def whole_run(tmp_path, values):
    """A folder as signoff run leaves it, with its report naming the configuration."""
    folder = tmp_path / "run"
    write_benches(folder, values, ["ac24", "ac52", "noise24", "noise52"], CORNERS)
    (folder / "report.json").write_text('{"name": "corduo", "verdict": "PASS"}\n')
    return folder


def run_script(tmp_path, *arguments, commit="1234abc"):
    """Run the script from tmp_path, which lies in no git repository, so the commit is given unless None."""
    out = tmp_path / "doc"
    out.mkdir(exist_ok=True)
    given = ["--commit", commit] if commit else []
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), "--out", str(out), *given],
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-2000:])
    return done, out


def test_whole_run_gives_three_plots_and_known_figures(tmp_path):
    print("datasheet on a whole run with known figures")
    done, out = run_script(tmp_path, whole_run(tmp_path, figures()))
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        assert (out / name).stat().st_size > 10000
    assert "ac24 tt: 121 points, gain 20.00 dB, S11 -15.00 dB" in done.stdout
    assert "noise52 ff_hot: 41 points, noise figure 2.00 dB" in done.stdout
    assert "datasheet_compression.png is not written" in done.stdout
    assert not (out / "datasheet_compression.png").exists()


@pytest.mark.parametrize("low, high", [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")])
def test_worst_corner_is_picked_in_both_orders(tmp_path, low, high):
    print(f"least gain at {low}, second least at {high}")
    values = figures()
    values[low]["gain_2g4"], values[high]["gain_2g4"] = 17.0, 17.5
    values[low]["nf_5g2"], values[high]["nf_5g2"] = 3.1, 3.0
    values[high]["s11_2g4"], values[low]["s11_2g4"] = -12.0, -12.5
    done, _ = run_script(tmp_path, whole_run(tmp_path, values))
    assert done.returncode == 0, done.stderr
    assert f"least gain_2g4 at {low}" in done.stdout
    assert f"highest nf_5g2 at {low}" in done.stdout
    assert f"highest s11_2g4 at {high}" in done.stdout


def test_single_bench_folders_read_as_one_run(tmp_path):
    print("datasheet on one folder for each bench and corner")
    values = figures()
    folders = []
    for bench in ["ac24", "ac52", "noise24", "noise52"]:
        for corner in CORNERS:
            folder = tmp_path / f"{bench}_{corner}"
            write_benches(folder, values, [bench], [corner])
            folders.append(folder)
    done, out = run_script(tmp_path, *folders, "--command", "signoff sim signoff/corduo.toml BENCH --corner CORNER")
    assert done.returncode == 0, done.stderr
    assert all((out / name).is_file() for name in PLOTS)
    assert "From signoff sim signoff/corduo.toml BENCH --corner CORNER at commit 1234abc." in done.stdout


def test_footer_names_the_command_and_commit_not_the_folder(tmp_path):
    done, _ = run_script(tmp_path, whole_run(tmp_path, figures()))
    assert done.returncode == 0, done.stderr
    footers = [line for line in done.stdout.splitlines() if "footer:" in line]
    assert len(footers) == 3
    for line in footers:
        assert "From signoff run signoff/corduo.toml at commit 1234abc. View: lna_core extracted by Magic" in line
        assert str(tmp_path) not in line and "run" not in line.split("footer:")[1].split("signoff run")[1]


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=corduo", "-c", "user.email=corduo@example.invalid", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_commit_comes_from_the_repository_that_holds_the_run(tmp_path):
    print("a run folder inside a git repository, named by its HEAD, and marked once a tracked file changes")
    project = tmp_path / "project"
    folder = whole_run(project / "build", figures())
    (project / "README.md").write_text("corduo\n")
    git(project, "init", "-q")
    git(project, "add", "README.md")
    git(project, "commit", "-q", "-m", "Start")
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=project, capture_output=True,
                          text=True).stdout.strip()
    done, _ = run_script(tmp_path, folder, commit=None)
    assert done.returncode == 0, done.stderr
    assert f"From signoff run signoff/corduo.toml at commit {head}. View" in done.stdout
    (project / "README.md").write_text("corduo, changed\n")
    done, _ = run_script(tmp_path, folder, commit=None)
    assert f"at commit {head} with uncommitted changes. View" in done.stdout


def test_run_with_no_commit_fails(tmp_path):
    done, out = run_script(tmp_path, whole_run(tmp_path, figures()), commit=None)
    assert done.returncode != 0 and "lies in no git repository, and --commit names no commit" in done.stderr
    assert not any((out / name).exists() for name in PLOTS)


def test_run_with_no_command_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    (folder / "report.json").unlink()
    done, _ = run_script(tmp_path, folder)
    assert done.returncode != 0 and "no report.json tells which signoff run made it" in done.stderr
    (folder / "report.json").write_text("{}\n")
    done, _ = run_script(tmp_path, folder)
    assert done.returncode != 0 and "report.json: unreadable" in done.stderr


def test_same_run_in_two_folders_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    other = tmp_path / "other"
    write_benches(other, figures(), ["ac24"], ["tt"])
    done, _ = run_script(tmp_path, folder, other, "--command", "signoff sim signoff/corduo.toml ac24 --corner tt")
    assert done.returncode != 0 and "ac24 at tt is in both" in done.stderr


def test_missing_corner_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    for path in sorted((folder / "spec" / "noise52" / "ss_cold").iterdir()):
        path.unlink()
    (folder / "spec" / "noise52" / "ss_cold").rmdir()
    done, out = run_script(tmp_path, folder)
    assert done.returncode != 0 and "noise52 at ss_cold" in done.stderr
    assert not any((out / name).exists() for name in PLOTS)


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "ac.txt").unlink(), "ac.txt: no such table"),
    (lambda run: (run / "ac.txt").write_text((run / "ac.txt").read_text().replace(" 0\n", " zero\n", 1)), "non-numeric"),
    (lambda run: (run / "ac.txt").write_text("\n".join((run / "ac.txt").read_text().splitlines()[:1])), "header but no data"),
    (lambda run: (run / "cells.spice").unlink(), "cells.spice: missing"),
    (lambda run: (run / "run.sp").write_text("* a deck\n"), "conditions"),
], ids=["missing table", "garbled table", "truncated table", "no cells", "no conditions"])
def test_damaged_ac_run_fails(tmp_path, damage, message):
    folder = whole_run(tmp_path, figures())
    damage(folder / "spec" / "ac52" / "ff_cold")
    done, out = run_script(tmp_path, folder)
    assert done.returncode != 0 and message in done.stderr
    assert not (out / "datasheet_gain.png").exists()


def test_damaged_noise_run_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    table = folder / "spec" / "noise24" / "tt" / "noise_n.txt"
    table.write_text(table.read_text().replace("source_resistance", "other"))
    done, _ = run_script(tmp_path, folder)
    assert done.returncode != 0 and "source_resistance" in done.stderr


def test_figure_unlike_signoff_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain_2g4,ss_hot,20", "gain_2g4,ss_hot,19"))
    done, _ = run_script(tmp_path, folder)
    assert done.returncode != 0 and "gain_2g4 reads 20.0000 from the curve but 19.0000" in done.stderr


@pytest.mark.parametrize("text, message", [
    (None, "values.csv: missing"),
    ("row,where,value\ngain_2g4,tt,twenty\n", "unreadable value"),
    ("a,b\n", "header"),
], ids=["missing", "garbled value", "garbled header"])
def test_bad_values_fail(tmp_path, text, message):
    folder = whole_run(tmp_path, figures())
    values = folder / "spec" / "values.csv"
    if text is None:
        values.unlink()
    else:
        values.write_text(text)
    done, _ = run_script(tmp_path, folder)
    assert done.returncode != 0 and message in done.stderr


def test_folder_without_runs_fails(tmp_path):
    done, _ = run_script(tmp_path, tmp_path / "nowhere")
    assert done.returncode != 0 and "not a signoff run folder" in done.stderr


def write_records(tmp_path, blocker_text=None):
    records = tmp_path / "records"
    records.mkdir()
    power = np.arange(-40, -14, 2.0)
    # a gain that falls by 1 dB near -20 dBm
    model = 20 - 10 * np.log10(1 + 10 ** ((power + 26) / 10))
    (records / "model.txt").write_text("# input power dBm, gain dB\n" + "".join(f"{p} {g:.4f}\n" for p, g in zip(power, model)))
    (records / "transistors.txt").write_text("".join(f"{p} {g - 0.2:.4f}\n" for p, g in zip(power, model)))
    (records / "blocker.txt").write_text(blocker_text or "# blocker dBm, drop dB\n-40 0.0\n-30 0.1\n-20 0.8\n")
    return ["--compression-model", records / "model.txt", "--compression-transistors", records / "transistors.txt",
            "--blocker", records / "blocker.txt"]


def test_records_give_their_plots(tmp_path):
    folder = whole_run(tmp_path, figures())
    done, out = run_script(tmp_path, folder, *write_records(tmp_path), "--expect-records")
    assert done.returncode == 0, done.stderr
    assert re.search(r"model.txt: 13 points, 1 comment lines", done.stdout)
    assert (out / "datasheet_compression.png").is_file() and (out / "datasheet_blocker.png").is_file()


def test_expected_record_that_is_missing_fails(tmp_path):
    folder = whole_run(tmp_path, figures())
    arguments = write_records(tmp_path)
    (tmp_path / "records" / "transistors.txt").unlink()
    done, out = run_script(tmp_path, folder, *arguments, "--expect-records")
    assert done.returncode != 0 and "transistors.txt" in done.stderr
    assert not (out / "datasheet_compression.png").exists()


@pytest.mark.parametrize("text, message", [
    ("-40 0.0\n-30 0.1 0.2\n", "3 columns"),
    ("-40 0.0\n-30 none\n", "non-numeric"),
    ("-40 0.0\n-30 nan\n", "NaN"),
    ("-30 0.0\n-40 0.1\n", "not strictly increasing"),
    ("# header only\n-40 0.0\n", "1 points"),
], ids=["columns", "text", "nan", "order", "short"])
def test_garbled_record_fails(tmp_path, text, message):
    folder = whole_run(tmp_path, figures())
    done, out = run_script(tmp_path, folder, *write_records(tmp_path, text))
    assert done.returncode != 0 and message in done.stderr
    assert not (out / "datasheet_blocker.png").exists()


def test_view_names_every_drawn_cell(tmp_path):
    print("naming the view of a run with three drawn cells")
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* The cells of bench\n* lna_core, extracted by Magic\n"
                                     "* bias_mirror, extracted by Magic\n* switch_driver, extracted by Magic\n")
    datasheet = post_runner.load_script("scripts/datasheet.py")
    assert datasheet.run_view(run) == "lna_core, bias_mirror and switch_driver extracted by Magic, other blocks schematic"
