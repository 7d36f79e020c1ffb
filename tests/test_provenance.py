"""The commit that a run was made from"""

import subprocess

import pytest

from measure import MeasureError, provenance


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    print("making a repository with one commit")
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    (tmp_path / "made.lib").write_text("* made\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=corduo", "-c", "user.email=corduo@localhost", "commit", "-q", "-m", "first")
    return tmp_path


def test_a_clean_tree_is_described_by_its_commit(repository):
    commit, changed = provenance.tree_state(repository)
    assert len(commit) == 40 and not changed
    assert provenance.described(repository) == commit[:7]


def test_changes_mark_the_tree_unless_left_out(repository):
    print("changing a tracked file, then adding an untracked one")
    (repository / "made.lib").write_text("* made again\n")
    assert provenance.described(repository).endswith(" with uncommitted changes")
    assert not provenance.tree_state(repository, leave_out=["made.lib"])[1]
    (repository / "new.sp").write_text("* new\n")
    assert not provenance.tree_state(repository, leave_out=["made.lib"])[1]
    assert provenance.tree_state(repository, leave_out=["made.lib"], untracked=True)[1]


def test_a_folder_outside_any_repository_fails(tmp_path):
    with pytest.raises(MeasureError, match="lies in no git repository"):
        provenance.tree_state(tmp_path)


def test_a_folder_inside_the_tree_reads_the_whole_tree(repository):
    print("changing a file beside a run folder, then asking from inside that folder")
    run = repository / "build" / "run"
    run.mkdir(parents=True)
    (repository / "deck.sp").write_text("* deck, changed\n")
    commit, changed = provenance.tree_state(run)
    assert changed and commit == provenance.tree_state(repository)[0]
