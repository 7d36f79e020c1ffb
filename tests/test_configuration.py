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


def test_view_names_the_cells_drawn(tmp_path):
    print("naming the drawn cells of a configuration")
    (tmp_path / "none.toml").write_text('[[cell]]\nname = "tank"\nschematic = "tank.sp"\n')
    (tmp_path / "one.toml").write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n')
    (tmp_path / "three.toml").write_text('include = "one.toml"\n[[cell]]\nname = "mirror"\nlayout = "m.gds"\n'
                                          '[[cell]]\nname = "tank"\nschematic = "tank.sp"\n'
                                          '[[cell]]\nname = "driver"\nlayout = "d.gds"\n')
    assert configuration.view("none.toml", tmp_path) == "every block from its schematic"
    assert configuration.view("one.toml", tmp_path) == "core extracted"
    assert configuration.drawn("three.toml", tmp_path) == ["core", "mirror", "driver"]
    assert configuration.view("three.toml", tmp_path) == "core, mirror and driver extracted"


def test_words_lists_names():
    print("listing names in words")
    assert configuration.words(["core"]) == "core"
    assert configuration.words(["core", "mirror"]) == "core and mirror"
