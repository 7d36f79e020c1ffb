"""The commit that a run was made from"""

import subprocess

from measure import MeasureError


def tree_state(folder, leave_out=(), untracked=False):
    """HEAD of the git repository that holds folder, and whether its tree differs from it.

    leave_out names paths, from the top of the repository, whose changes do not count, and
    untracked files count only when untracked is set. Fails where folder lies in no repository
    or git fails.
    """
    def git(where, *arguments):
        try:
            done = subprocess.run(["git", *arguments], cwd=where, capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"cannot run git in {where}: {error}") from None
        return done

    found = git(folder, "rev-parse", "--show-toplevel")
    if found.returncode != 0:
        raise MeasureError(f"{folder} lies in no git repository")
    top = found.stdout.strip()
    # read the whole tree from its top, whatever folder of it holds the run
    done = [git(top, "rev-parse", "HEAD"),
            git(top, "status", "--porcelain", f"--untracked-files={'normal' if untracked else 'no'}", "--", ".",
                *[f":!{path}" for path in leave_out])]
    for result in done:
        if result.returncode != 0:
            raise MeasureError(f"git {result.args[1]} failed in {top}: {result.stderr.strip()}")
    return done[0].stdout.strip(), bool(done[1].stdout.strip())


def described(folder):
    """The short commit of folder's repository, marked where its tracked files have changed."""
    commit, changed = tree_state(folder)
    return commit[:7] + (" with uncommitted changes" if changed else "")
