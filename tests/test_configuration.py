"""Configurations with the files that they include"""

import pytest

from measure import MeasureError, configuration


def test_included_tables_come_first(tmp_path):
    print("reading a configuration that includes a limits file")
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "extra"\n')
    found = configuration.tables("own.toml", "corner", tmp_path)
    assert [table["name"] for table, _ in found] == ["tt", "ss_hot", "extra"]
    assert found[0][1] == tmp_path / "limits.toml"


def test_a_file_that_includes_itself_fails(tmp_path):
    print("reading a configuration that includes itself through another")
    (tmp_path / "a.toml").write_text('include = ["b.toml"]\n')
    (tmp_path / "b.toml").write_text('include = ["a.toml"]\n')
    with pytest.raises(MeasureError, match="includes itself"):
        configuration.tables("a.toml", "spec", tmp_path)


def test_a_missing_or_unreadable_file_fails(tmp_path):
    print("reading a missing include and a broken file")
    (tmp_path / "own.toml").write_text('include = "gone.toml"\n')
    with pytest.raises(MeasureError, match="no such configuration"):
        configuration.tables("own.toml", "spec", tmp_path)
    (tmp_path / "broken.toml").write_text("[[spec]\n")
    with pytest.raises(MeasureError, match="unreadable"):
        configuration.tables("broken.toml", "spec", tmp_path)
