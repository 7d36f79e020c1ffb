"""S-parameter files for users: headers, data and read-back"""

import re

import numpy as np
import pytest
import skrf

import post_runner
from measure import MeasureError, sparams

CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", "1.2", "27"), "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", "1.08", "-40")}
TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def load_script():
    return post_runner.load_script("scripts/sparams.py", "sparams_script")


def four_port(gain):
    """A differential amplifier with Sdd21 = gain, as a single-ended four-port from 1 to 6 GHz."""
    frequency = np.linspace(1e9, 6e9, 11)
    mixed = np.zeros((4, 4), complex)
    mixed[:2, :2] = [[0.3, 0.01], [gain, 0.4j]]
    mixed[2:, 2:] = [[0.8, 0.005], [0.2, 0.9]]
    s = np.broadcast_to(TO_MIXED.T @ mixed @ TO_MIXED, (frequency.size, 4, 4)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50.0)


def write_run(tmp_path, corners=CORNERS, header_corner=None, extracted=True):
    """A run folder as signoff sim leaves the sparams bench: four-ports, run.sp and cells.spice."""
    run = tmp_path / "run"
    for corner, (mos, res, cap, vdd, temp) in corners.items():
        folder = run / "spec" / "sparams" / corner
        folder.mkdir(parents=True)
        for state, gain in (("0", 5.0), ("1", 3.0)):
            sparams.write_touchstone(four_port(gain), folder / f"corduo_0_{state}.s4p", comments=[
                f"corduo single-ended four-port, state {state}, Q-10 inductors",
                f"corner {header_corner or corner}: {vdd} V, {temp} C",
                "ports 1 rf_p and 2 rf_n, 3 out_p and 4 out_n, 50 ohm each",
            ])
        (folder / "run.sp").write_text(
            f"* run at {corner}\n.lib /kit/models/cornerMOSlv.lib {mos}\n.lib /kit/models/cornerMOShv.lib {mos}\n"
            f".lib /kit/models/cornerRES.lib {res}\n.lib /kit/models/cornerCAP.lib {cap}\n"
            f".temp {temp}\n.param vdd={vdd}\n.include cells.spice\n.param vdd={vdd}\n.end\n")
        core = "* lna_core, extracted by Magic\n" if extracted else "* lna_core\n"
        (folder / "cells.spice").write_text(f"* The cells of bench sparams\n{core}.subckt lna_core a b\n.ends\n"
                                            "* ind_q10\n.subckt ind_q10 a b\n.ends\n* bias_mirror\n")
    configuration = tmp_path / "records.toml"
    configuration.write_text('[[cell]]\nname = "lna_core"\nlayout = "lna_core.gds"\nparasitics = "c"\n')
    return run, configuration


def run_script(tmp_path, run, configuration, corners="tt,ss_cold", commit="1234abc"):
    script = load_script()
    out = tmp_path / "out"
    arguments = ["--run", str(run), "--corners", corners, "--out", str(out), "--configuration", str(configuration),
                 "--command", "make sparams, which ran signoff sim records/corduo_records.toml sparams"]
    script.main(arguments + (["--commit", commit] if commit else []))
    return out


def data(path):
    lines = path.read_text().splitlines()
    return lines[next(index for index, line in enumerate(lines) if line.startswith("#")):]


def test_files_of_every_corner_name_corner_view_and_run(tmp_path):
    print("two corners, both states: four-ports with their data to the digit, and differential two-ports")
    run, configuration = write_run(tmp_path)
    out = run_script(tmp_path, run, configuration)
    for corner, (mos, res, cap, vdd, temp) in CORNERS.items():
        for state, source in (("2g4", "corduo_0_0.s4p"), ("5g2", "corduo_0_1.s4p")):
            target = out / f"corduo_{state}_{corner}.s4p"
            header = target.read_text()
            assert f"! corner {corner}: MOS {mos}, resistors {res}, capacitors {cap}, {float(vdd):g} V, {float(temp):g} C\n" in header
            assert "! view: lna_core extracted by Magic, capacitance only; ind_q10, bias_mirror as schematics, " \
                   "inductors the Q-10 models\n" in header
            assert "! run: make sparams, which ran signoff sim records/corduo_records.toml sparams, at commit 1234abc\n" in header
            assert f"corner {corner}: {vdd} V" not in header
            assert data(target) == data(run / "spec" / "sparams" / corner / source)
            two = sparams.read_touchstone(out / f"corduo_{state}_{corner}_differential.s2p", 2)
            expected, _ = sparams.mixed_mode(sparams.read_touchstone(target, 4))
            assert np.allclose(two.s, expected.s, rtol=1e-12, atol=1e-15)
            assert f"corner {corner}: MOS {mos}" in two.comments and "run: make sparams" in two.comments


def test_commit_defaults_to_the_project_head(tmp_path):
    run, configuration = write_run(tmp_path)
    out = run_script(tmp_path, run, configuration, corners="tt", commit=None)
    assert re.search(r"! run: .*, at commit [0-9a-f]{7}( with uncommitted changes)?\n", (out / "corduo_2g4_tt.s4p").read_text())


def test_header_of_another_corner_fails(tmp_path):
    run, configuration = write_run(tmp_path, corners={"tt": CORNERS["tt"]}, header_corner="ss_hot")
    with pytest.raises(MeasureError, match="gives 'corner ss_hot"):
        run_script(tmp_path, run, configuration, corners="tt")


def test_missing_corner_fails(tmp_path):
    run, configuration = write_run(tmp_path, corners={"tt": CORNERS["tt"]})
    with pytest.raises(MeasureError, match="run.sp: missing"):
        run_script(tmp_path, run, configuration)


def test_schematic_run_fails(tmp_path):
    run, configuration = write_run(tmp_path, extracted=False)
    with pytest.raises(MeasureError, match="no extracted cell"):
        run_script(tmp_path, run, configuration)


def test_unknown_parasitics_fail(tmp_path):
    run, configuration = write_run(tmp_path)
    configuration.write_text('[[cell]]\nname = "lna_core"\nlayout = "lna_core.gds"\n')
    with pytest.raises(MeasureError, match="no known parasitics"):
        run_script(tmp_path, run, configuration)


def test_deck_without_its_corner_libraries_fails(tmp_path):
    run, configuration = write_run(tmp_path)
    deck = run / "spec" / "sparams" / "ss_cold" / "run.sp"
    deck.write_text(deck.read_text().replace("cornerRES.lib", "other.lib"))
    with pytest.raises(MeasureError, match="names no RES"):
        run_script(tmp_path, run, configuration)


def test_truncated_four_port_fails(tmp_path):
    run, configuration = write_run(tmp_path)
    path = run / "spec" / "sparams" / "tt" / "corduo_0_1.s4p"
    path.write_text(path.read_text().rsplit(" ", 3)[0] + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        run_script(tmp_path, run, configuration)
