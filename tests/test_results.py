"""Typical-corner results table: limits from the configuration"""

from pathlib import Path

import pytest

import post_runner

ROOT = Path(__file__).resolve().parent.parent


results = post_runner.load_script("scripts/results.py")

LIMITS = """
kind = "models"
[[spec]]
name = "gain_2g4"
figure = "ac24.gain_db"
min = 16
unit = "dB"
[[spec]]
name = "nf_2g4"
figure = "noise24.nf_db"
max = 5.0
unit = "dB"
[[spec]]
name = "nf_2g4_stretch"
figure = "noise24.nf_db"
max = 3.5
unit = "dB"
corners = ["tt"]
stretch = true
[[spec]]
name = "supply_power"
figure = "power.supply_mw"
max = 14
unit = "mW"
corners = ["tt"]
"""

OWN = """
include = "limits.toml"
[[spec]]
name = "gain_2g4_mismatch_hot"
figure = "ac24.gain_db"
min = 17
unit = "dB"
samples = 12
corners = ["ss_hot"]
[[spec]]
name = "gain_2g4_hot"
figure = "ac24.gain_db"
min = 16.5
unit = "dB"
corners = ["ss_hot"]
"""


@pytest.fixture
def configuration(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    # Included paths are relative to the project's root, the working folder.
    monkeypatch.chdir(tmp_path)
    return Path("own.toml")


def outcome(bench, values, code=0):
    """A bench's outcome whose figures were each read once, at no conditions."""
    return bench, code, {name: {(): value} for name, value in values.items()}, ""


def test_rows_come_from_the_configuration_and_its_includes(configuration):
    rows = results.load_rows(configuration)
    assert [row["name"] for row in rows] == ["gain_2g4", "nf_2g4", "nf_2g4_stretch", "supply_power",
                                             "gain_2g4_mismatch_hot", "gain_2g4_hot"]


def test_bounds_hold_at_their_corners_without_samples(configuration):
    rows = results.load_rows(configuration)
    typical = results.bounds_at(rows, "tt")
    assert [bound.row for bound in typical["ac24", "gain_db"]] == ["gain_2g4"]
    assert [(bound.row, bound.stretch) for bound in typical["noise24", "nf_db"]] == [("nf_2g4", False), ("nf_2g4_stretch", True)]
    hot = results.bounds_at(rows, "ss_hot")
    assert [bound.row for bound in hot["ac24", "gain_db"]] == ["gain_2g4", "gain_2g4_hot"]
    assert ("power", "supply_mw") not in hot


def test_table_gives_limit_and_margin(configuration):
    bounds = results.bounds_at(results.load_rows(configuration), "tt")
    lines, goals, missing, failing = results.table(
        [outcome("ac24", {"gain_db": 19.92, "isolation_db": 22.7, "s11_db": -15.46, "trap_tone_min_v": 0.5362}),
         outcome("noise24", {"nf_db": 2.65}), outcome("power", {"supply_mw": 12.31})], bounds, "tt")
    print("\n".join(lines))
    assert "| ac24 | gain_db | 19.92 dB | at least 16 dB | 3.92 dB | gain_2g4 |" in lines
    assert "| ac24 | isolation_db | 22.7 dB |  |  |  |" in lines
    assert "| ac24 | trap_tone_min_v | 0.5362 V |  |  |  |" in lines
    assert "| noise24 | nf_db | 2.65 dB | at most 5 dB | 2.35 dB | nf_2g4 |" in lines
    assert "| power | supply_mw | 12.31 mW | at most 14 mW | 1.69 mW | supply_power |" in lines
    assert goals == ["nf_2g4_stretch: noise24.nf_db at most 3.5 dB, 2.65 dB, met"]
    assert missing == [] and failing == []


def test_tightest_bound_gives_the_margin_at_another_corner(configuration):
    bounds = results.bounds_at(results.load_rows(configuration), "ss_hot")
    lines, _, _, failing = results.table([outcome("ac24", {"gain_db": 16.3, "isolation_db": 20.0, "s11_db": -13.0})],
                                         bounds, "ss_hot")
    assert "| ac24 | gain_db | 16.3 dB | at least 16 dB; at least 16.5 dB | -0.2 dB, FAILS gain_2g4_hot | " \
           "gain_2g4, gain_2g4_hot |" in lines
    assert failing == ["ac24.gain_db (gain_2g4_hot)"]


def test_two_rows_of_one_bound_show_it_once(configuration):
    Path("own.toml").write_text(OWN + '[[spec]]\nname = "gain_2g4_again"\nfigure = "ac24.gain_db"\nmin = 16\nunit = "dB"\n')
    bounds = results.bounds_at(results.load_rows(configuration), "tt")
    lines, _, _, _ = results.table([outcome("ac24", {"gain_db": 19.92})], bounds, "tt")
    assert "| ac24 | gain_db | 19.92 dB | at least 16 dB | 3.92 dB | gain_2g4, gain_2g4_again |" in lines


def test_failing_and_unmeasured_figures_are_marked(configuration):
    bounds = results.bounds_at(results.load_rows(configuration), "tt")
    lines, goals, missing, failing = results.table(
        [outcome("noise24", {"nf_db": 5.2}), outcome("power", {}, code=1)], bounds, "tt")
    assert "| noise24 | nf_db | 5.2 dB | at most 5 dB | -0.2 dB, FAILS nf_2g4 | nf_2g4 |" in lines
    assert "| power | supply_mw | not measured | at most 14 mW | | supply_power |" in lines
    assert goals == ["nf_2g4_stretch: noise24.nf_db at most 3.5 dB, 5.2 dB, not met"]
    assert missing == ["power.supply_mw"] and failing == ["noise24.nf_db (nf_2g4)"]


def test_nan_fails_its_limit(configuration):
    bounds = results.bounds_at(results.load_rows(configuration), "tt")
    _, _, _, failing = results.table([outcome("noise24", {"nf_db": float("nan")})], bounds, "tt")
    assert failing == ["noise24.nf_db (nf_2g4)"]


def test_row_in_another_unit_fails(configuration):
    Path("limits.toml").write_text(LIMITS.replace('unit = "mW"', 'unit = "W"'))
    bounds = results.bounds_at(results.load_rows(configuration), "tt")
    with pytest.raises(results.ConfigurationError, match="in 'W', the bench prints 'mW'"):
        results.table([outcome("power", {"supply_mw": 12.31})], bounds, "tt")


SUPPLY_ROW = """
[[spec]]
name = "standby_current"
figure = "standby.standby_ua"
max = 10
unit = "uA"
at = {vdd = [1.08, 1.2, 1.32]}
"""

# the run lines of signoff sim for a row run at three supplies
STANDBY_RUN = """standby tt vdd=1.08: standby_ua=0.01931
standby tt vdd=1.2: standby_ua=0.02357
standby tt vdd=1.32: standby_ua=0.02866
row standby_current, met on the schematic: 0.02866 uA (at most 10) at tt vdd=1.32
"""


def test_run_lines_are_read_with_their_supplies():
    points = results.read_points(STANDBY_RUN + "ac24 tt: gain_db=19.9\n", "standby", "tt")
    assert points == {"standby_ua": {(("vdd", 1.08),): 0.01931, (("vdd", 1.2),): 0.02357, (("vdd", 1.32),): 0.02866}}
    assert results.read_points("ac24 tt: gain_db=19.9, s11_db=-15\n", "ac24", "tt") == \
        {"gain_db": {(): 19.9}, "s11_db": {(): -15.0}}


def test_figure_of_a_supply_sweep_names_its_supply(configuration):
    print("the standby figure is the worst of three supplies and names the supply that gave it")
    Path("own.toml").write_text(OWN + SUPPLY_ROW)
    rows = results.load_rows(configuration)
    sweeps = results.sweeps_at(rows, "tt")
    assert sweeps == {("standby", "standby_ua"): {(("vdd", 1.08),), (("vdd", 1.2),), (("vdd", 1.32),)}}
    outcome_of_run = ("standby", 0, results.read_points(STANDBY_RUN, "standby", "tt"), "")
    lines, _, missing, failing = results.table([outcome_of_run], results.bounds_at(rows, "tt"), "tt", sweeps)
    print("\n".join(lines))
    assert "| standby | standby_ua | 0.02866 uA at vdd 1.32 V | at most 10 uA | 9.971 uA | standby_current |" in lines
    assert missing == [] and failing == []


def test_supply_sweep_with_a_supply_missing_is_not_measured(configuration):
    Path("own.toml").write_text(OWN + SUPPLY_ROW)
    rows = results.load_rows(configuration)
    cut = "".join(line + "\n" for line in STANDBY_RUN.splitlines() if "vdd=1.2:" not in line)
    outcome_of_run = ("standby", 0, results.read_points(cut, "standby", "tt"), "")
    lines, _, missing, _ = results.table([outcome_of_run], results.bounds_at(rows, "tt"), "tt",
                                         results.sweeps_at(rows, "tt"))
    assert missing == ["standby.standby_ua"]
    assert "| standby | standby_ua | not measured | at most 10 uA | | standby_current |" in lines


def test_supply_sweep_shows_the_point_nearest_its_lower_bound(configuration):
    Path("own.toml").write_text(OWN + SUPPLY_ROW.replace("standby_current", "gain_supplies")
                                .replace("standby.standby_ua", "ac24.gain_db").replace("max = 10", "min = 16")
                                .replace('"uA"', '"dB"'))
    rows = results.load_rows(configuration)
    readings = {"gain_db": {(("vdd", 1.08),): 18.1, (("vdd", 1.2),): 19.9, (("vdd", 1.32),): 20.6}}
    lines, _, _, _ = results.table([("ac24", 0, readings, "")], results.bounds_at(rows, "tt"), "tt",
                                   results.sweeps_at(rows, "tt"))
    assert any(line.startswith("| ac24 | gain_db | 18.1 dB at vdd 1.08 V |") for line in lines)


@pytest.mark.parametrize("text, message", [
    ("include = \"missing.toml\"\n", "missing.toml: no such configuration"),
    ("include = \"own.toml\"\n", "includes itself"),
    ("[[spec]]\nname = \"x\"\nfigure = \"ac24.gain_db\"\n", "no figure or no min or max"),
    ("[[spec\n", "unreadable"),
], ids=["missing include", "loop", "no bound", "garbled"])
def test_bad_configuration_fails(configuration, text, message):
    Path("own.toml").write_text(text)
    with pytest.raises(results.ConfigurationError, match=message):
        results.load_rows(configuration)


def test_project_configuration_bounds_the_typical_figures(monkeypatch):
    print("every row of the project's configuration reads, and the tt table's main figures have limits")
    monkeypatch.chdir(ROOT)
    bounds = results.bounds_at(results.load_rows(results.CONFIGURATION), "tt")
    assert [bound.value for bound in bounds["ac24", "gain_db"] if not bound.stretch] == [16.0]
    assert ("driver", "static_ma") in bounds
    sweeps = results.sweeps_at(results.load_rows(results.CONFIGURATION), "tt")
    assert sweeps[("standby", "standby_ua")] == {(("vdd", 1.08),), (("vdd", 1.2),), (("vdd", 1.32),)}
    for bench, figures in results.FIGURES.items():
        for name, unit in figures:
            assert all(bound.unit == unit for bound in bounds.get((bench, name), [])), f"{bench}.{name}"
