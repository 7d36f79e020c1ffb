"""Power-down gain post on tables with known gains"""

import numpy as np
import pytest

import post_runner

CENTRES = (2.44e9, 5.25e9)


def write_table(path, gains_db, load_ohm=300.0):
    """An AC table as offgain writes it: gain at each centre interpolated in dB, 1 V of EMF."""
    frequency = np.linspace(1e9, 7e9, 601)
    gain = 10 ** (np.interp(frequency, CENTRES, gains_db) / 20)
    input_volts = load_ohm / (load_ohm + 100)
    columns = {
        "v(out_p)": gain / 2, "v(out_n)": -gain / 2,
        "v(rf_p)": np.full_like(frequency, input_volts / 2), "v(rf_n)": np.full_like(frequency, -input_volts / 2),
        "v(emf_p)": np.full_like(frequency, 0.5), "v(emf_n)": np.full_like(frequency, -0.5),
    }
    header = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [f"{f:.9e} " + " ".join(f"{values[index]:.9e} 0" for values in columns.values())
            for index, f in enumerate(frequency)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_run(folder, low, high, gate=1e-4, cascode=1e-4):
    (folder / "run.log").write_text("Circuit: * run at tt\nNote: Dynamic gmin stepping completed\n")
    (folder / "offgain_op.txt").write_text(f"gate = {gate:.10e}\ncascode = {cascode:.10e}\n")
    write_table(folder / "off_low.txt", low)
    write_table(folder / "off_high.txt", high)


def run_post(folder):
    return post_runner.run_post("post_offgain.py", folder)


@pytest.mark.parametrize("low, high", [((-30.0, -42.0), (-36.0, -21.0)), ((-36.0, -21.0), (-30.0, -42.0)),
                                       ((-21.0, -42.0), (-36.0, -30.0))])
def test_largest_of_four_gains(tmp_path, low, high):
    print(f"post_offgain with band_sel low {low} dB and high {high} dB")
    write_run(tmp_path, low, high)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(-21.0, abs=1e-3)
    assert figures["s11_2g4_db"] == pytest.approx(20 * np.log10(200 / 400), abs=1e-6)


def test_operating_point_not_powered_down_is_refused(tmp_path):
    write_run(tmp_path, (-30.0, -40.0), (-35.0, -25.0), gate=0.45)
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "not powered down" in done.stderr
    assert "gain_db" not in figures


def test_missing_table_fails(tmp_path):
    write_run(tmp_path, (-30.0, -40.0), (-35.0, -25.0))
    (tmp_path / "off_high.txt").unlink()
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and "off_high.txt" in done.stderr
    assert "gain_db" not in figures
