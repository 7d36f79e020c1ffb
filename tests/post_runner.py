"""Running a post script on a made-up run folder, and loading a script as a module"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run_post(script, folder, *arguments):
    """Run a post script on folder as signoff would; return the finished process and its figures.

    A bare name such as post_wake.py is a script in benches/, a path such as records/post_p1db.py
    is relative to the repository.
    """
    path = ROOT / script if "/" in script else ROOT / "benches" / script
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    print(f"running {script} {' '.join(arguments)} on {folder}")
    done = subprocess.run([sys.executable, str(path), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


def load_script(relative, name=None):
    """Load the project's script at relative, such as scripts/results.py, as a module."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(name or path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
