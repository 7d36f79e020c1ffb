"""Post script helpers"""

import pytest

from measure import MeasureError, post


def test_folder_must_be_named_and_exist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        post.folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        post.folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.folder() == tmp_path


def test_measure_error_exits_non_zero_with_its_message():
    def failing():
        raise MeasureError("no such table")

    with pytest.raises(SystemExit) as stop:
        post.run(failing, "post_test")
    assert stop.value.code == "post_test: no such table"
